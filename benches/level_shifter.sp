level_shifter delay, both edges, mux switch gates as load
* ---------------------------------------------------------------- level_shifter.sp
* Level-shifter delay against the logic rail
* ----------------------------------------------------------------

* ---------------------------------------------------------------- defaults for a hand run
.param vdd=3.6 vdd_logic=1.2
.csparam vdd={vdd}
.csparam vdd_logic={vdd_logic}

* ---------------------------------------------------------------- supplies and stimulus
vdd   vdd       0 {vdd}
vlog  vdd_logic 0 {vdd_logic}
vstim stim      0 pulse(0 {vdd_logic} 20n 0.2n 0.2n 100n 300n)
rstim stim      drive 100
xbuf  in drive vdd_logic 0 sg13g2_buf_1

* ---------------------------------------------------------------- device under test
xdut vdd vdd_logic 0 in out_h outb_h level_shifter

* ---------------------------------------------------------------- load
* Gates of one mux transmission gate (1.5/0.45 NMOS, 3/0.45 PMOS) and 100 um of route each.
vsig sig 0 0.9
xmn sig out_h  sig 0   sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp sig outb_h sig vdd sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cwh  out_h  0 10f
cwhb outb_h 0 10f

.ic v(out_h)=0 v(outb_h)={vdd}

.control
set num_threads=1
save v(in) v(out_h) v(outb_h) i(vdd)

* Thresholds are set before the run, where no node vector shadows vdd.
let half_in  = vdd_logic / 2
let half_out = vdd / 2
tran 10p 250n

meas tran rise_h  trig v(in) val=$&half_in rise=1 targ v(out_h)  val=$&half_out rise=1
meas tran fall_hb trig v(in) val=$&half_in rise=1 targ v(outb_h) val=$&half_out fall=1
meas tran fall_h  trig v(in) val=$&half_in fall=1 targ v(out_h)  val=$&half_out fall=1
meas tran rise_hb trig v(in) val=$&half_in fall=1 targ v(outb_h) val=$&half_out rise=1
meas tran high_in avg i(vdd) from=100n to=115n
meas tran low_in  avg i(vdd) from=220n to=240n

let delay_ns  = 1e9 * max(max(rise_h, fall_hb), max(fall_h, rise_hb))
let static_na = 1e9 * max(abs(high_in), abs(low_in))
echo "delay_ns = $&delay_ns"
echo "static_na = $&static_na"
.endc
.end
