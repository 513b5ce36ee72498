# CI: the verdict line carries the configuration's name

The first clean-clone run of the new `.ci/run` exited 1 although `signoff run` had ended with SIGNOFF OPEN and exit 0. The script compared the whole last line with "SIGNOFF OPEN", and signoff follows the verdict with the configuration's name and a summary ("SIGNOFF OPEN kudra (not signed off): ..."). The script now takes the verdict from the line's first words, so SIGNOFF OPEN and SIGNOFF PASS pass and SIGNOFF FAIL, SIGNOFF ERROR or a missing line still fail. The next clean-clone run was green.
