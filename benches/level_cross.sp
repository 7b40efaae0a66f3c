level shifter delay with its load
* =============================================================================
* level_cross.sp  one shifter, both edges, 150 fF on each output
* =============================================================================

* supplies
vdd     vdd      0    {vdd}
vddl    vddl     0    {vddl}
vss     vss      0    0

* 1.2 V driver, 0.2 ns edges through 2 kOhm
vsrc    src      vss  pulse(0 {vddl} 20n 0.2n 0.2n 49.8n 100n)
rsrc    src      in   2k

* shifter and loads
x1      in out out_b vddl vdd vss level_shifter
cout    out      vss  150f
coutb   out_b    vss  150f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out) v(out_b) v(vdd) v(vddl)
tran 5p 230n

* edges of the second cycle, 50 % in to 50 % out
let half_in = v(vddl)[0] / 2
let half_out = v(vdd)[0] / 2
let rise_out = -999
let fall_outb = -999
let fall_out = -999
let rise_outb = -999
meas tran rise_out  trig v(in) val=$&half_in rise=2 targ v(out)   val=$&half_out rise=2
meas tran fall_outb trig v(in) val=$&half_in rise=2 targ v(out_b) val=$&half_out fall=2
meas tran fall_out  trig v(in) val=$&half_in fall=2 targ v(out)   val=$&half_out fall=2
meas tran rise_outb trig v(in) val=$&half_in fall=2 targ v(out_b) val=$&half_out rise=2
print rise_out fall_outb fall_out rise_outb > level_cross.txt
.endc
.end
