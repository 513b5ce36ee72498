# Front-end noise deck

The first `bench/frontend_noise.sp` also read the output noise density at 1 GHz with `meas noise ... find ... at=1e9`. This ngspice refuses `meas` after a noise analysis ("measure limited to tran, dc, sp, or ac analysis"), and the bench's log check failed the whole model bench on that line. The deck now prints only the integrated output noise (`onoise_total` of the `noise2` plot), which is the figure the model uses. The deck also sets `.options sparse`, because KLU gives wrong `.noise` results.
