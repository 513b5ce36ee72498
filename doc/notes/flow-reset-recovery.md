# Reset recovery at the gearbox

With a 2 ns input delay on `rst_n` against the core clock, recovery at the gearbox's divider register failed by 2.46 ns at the slow corner after the clock tree was built (placement parasitics, before timing repair). The budget counts from the mean arrival of the core clock, about 1.9 ns after CLK200 at the slow corner with the first root cell, and the released reset must then reach the CLK200 registers through its own buffer tree by the next CLK200 edge, 5 ns after the core edge.

The SDC now gives `rst_n` 1 ns. With the slower root cell the core clock's mean arrival is 2.7 ns at the slow corner, and recovery then had 0.08 ns of slack on the placed tree with one corner loaded. The reset must therefore be released by a register on the core clock close to the logic. A reset synchroniser inside the logic would remove this limit and is a change to the RTL.

## Fix

The design review found the same budget wrong for another reason (case E8): the divider stops while `rst_n` is low, so nothing on the core clock can release it. The logic now asserts the reset at once and releases it through two `CLK200` registers, which reset every register of the logic, and the SDC treats `rst_n` as asynchronous (a 5 ns `set_max_delay -ignore_clock_latency` and no hold check). The release from the synchroniser is timed as an ordinary path on both clocks.
