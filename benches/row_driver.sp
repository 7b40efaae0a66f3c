row line driver with its level shifter
* =============================================================================
* row_driver.sp  row line peak, fall slope and turn-off time
* =============================================================================
* The line is commanded high twice, with the level shifter and driver that
* serve tx and rst in the column. The second cycle is measured.

.include $ROOT/build/xschem/sim/bias_tree.spice
.include $ROOT/build/xschem/sim/level_shifter.spice
.include $ROOT/build/xschem/sim/tx_driver.spice

.param row_load = 100f

* supplies
vdd     vdd      0    {vdd}
vddl    vddl     0    {vddl}
vss     vss      0    0
iref    iref     vss  5u

* 1.2 V command, high 2 to 3 us and 5 to 6 us, 1 ns edges through 2 kOhm
vcmd    cmd_s    vss  pwl(0 0 2u 0 2.001u {vddl} 3u {vddl} 3.001u 0
+                         5u 0 5.001u {vddl} 6u {vddl} 6.001u 0)
rcmd    cmd_s    cmd  2k

* shifter, driver and line
xbias   iref vbp vbpc vbn vbnc vdd vss bias_tree
xshift  cmd line_h line_b vddl vdd vss level_shifter
xdrive  line_h line vbn vdd vss tx_driver
cline   line     vss  {row_load}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(line) v(cmd) v(vdd) v(vddl)
tran 0.2n 8u 0 0.2n

* peak over both cycles, edges of the second, against the command's
let supply = v(vdd)[0]
let half_command = v(vddl)[0] / 2
let peak = -999
let line_high = -999
let command_rise = -999
let command_fall = -999
let rise90 = -999
let fall90 = -999
let fall10 = -999
let line_off = -999
meas tran peak max v(line) from=1u to=8u
meas tran line_high find v(line) at=5.95u
meas tran command_rise when v(cmd)=half_command rise=2
meas tran command_fall when v(cmd)=half_command fall=2
let level90 = 0.9 * line_high
let level10 = 0.1 * line_high
meas tran rise90 when v(line)=level90 rise=1 from=5u
meas tran fall90 when v(line)=level90 fall=1 from=6u
meas tran fall10 when v(line)=level10 fall=1 from=6u
meas tran line_off when v(line)=0.05 fall=1 from=6u
print supply peak line_high command_rise command_fall rise90 fall90 fall10 line_off > row_driver.txt
.endc
.end
