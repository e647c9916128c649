level_shifter delay, both edges, and power-up with the logic rail off
* ---------------------------------------------------------------- level_shifter.sp
* Level-shifter delay and power-up state
* ----------------------------------------------------------------

* ---------------------------------------------------------------- defaults for a hand run
.param vdd=3.6 vdd_logic=1.2
.param fast_ramp=1u slow_ramp=100u
.csparam vdd={vdd}
.csparam vdd_logic={vdd_logic}
.csparam fast_ramp={fast_ramp}
.csparam slow_ramp={slow_ramp}

* ================================================================ delay
* ---------------------------------------------------------------- supplies and stimulus
vdd   vdd       0 {vdd}
vlog  vdd_logic 0 {vdd_logic}
vstim stim      0 pulse(0 {vdd_logic} 20n 0.2n 0.2n 100n 1)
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

* ================================================================ power-up
* Four copies stand for the four mux enables on each of two vdd ramps. The
* logic rail and the buffers' inputs stay at 0 V, and the copies start from
* 0 V with no .ic, so their state comes from the shifter alone.

* ---------------------------------------------------------------- ramped supplies
vfast fast_supply 0 pwl(0 0 {fast_ramp} {vdd})
rfast fast_supply vdd_fast 10
cfast vdd_fast    0 100p
vslow slow_supply 0 pwl(0 0 {slow_ramp} {vdd})
rslow slow_supply vdd_slow 10
cslow vdd_slow    0 100p
vdead dead_supply 0 0
rdead dead_supply logic_dead 10
cdead logic_dead   0 100p

* ---------------------------------------------------------------- enables on the 1 us ramp
xbuf_fast0 in_fast0 logic_dead logic_dead 0 sg13g2_buf_1
xbuf_fast1 in_fast1 logic_dead logic_dead 0 sg13g2_buf_1
xbuf_fast2 in_fast2 logic_dead logic_dead 0 sg13g2_buf_1
xbuf_fast3 in_fast3 logic_dead logic_dead 0 sg13g2_buf_1
xen_fast0 vdd_fast logic_dead 0 in_fast0 en_fast0 enb_fast0 level_shifter
xen_fast1 vdd_fast logic_dead 0 in_fast1 en_fast1 enb_fast1 level_shifter
xen_fast2 vdd_fast logic_dead 0 in_fast2 en_fast2 enb_fast2 level_shifter
xen_fast3 vdd_fast logic_dead 0 in_fast3 en_fast3 enb_fast3 level_shifter
xmn_fast0 sig en_fast0  sig 0        sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_fast1 sig en_fast1  sig 0        sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_fast2 sig en_fast2  sig 0        sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_fast3 sig en_fast3  sig 0        sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_fast0 sig enb_fast0 sig vdd_fast sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_fast1 sig enb_fast1 sig vdd_fast sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_fast2 sig enb_fast2 sig vdd_fast sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_fast3 sig enb_fast3 sig vdd_fast sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cen_fast0  en_fast0  0 10f
cen_fast1  en_fast1  0 10f
cen_fast2  en_fast2  0 10f
cen_fast3  en_fast3  0 10f
cenb_fast0 enb_fast0 0 10f
cenb_fast1 enb_fast1 0 10f
cenb_fast2 enb_fast2 0 10f
cenb_fast3 enb_fast3 0 10f

* ---------------------------------------------------------------- enables on the 100 us ramp
xbuf_slow0 in_slow0 logic_dead logic_dead 0 sg13g2_buf_1
xbuf_slow1 in_slow1 logic_dead logic_dead 0 sg13g2_buf_1
xbuf_slow2 in_slow2 logic_dead logic_dead 0 sg13g2_buf_1
xbuf_slow3 in_slow3 logic_dead logic_dead 0 sg13g2_buf_1
xen_slow0 vdd_slow logic_dead 0 in_slow0 en_slow0 enb_slow0 level_shifter
xen_slow1 vdd_slow logic_dead 0 in_slow1 en_slow1 enb_slow1 level_shifter
xen_slow2 vdd_slow logic_dead 0 in_slow2 en_slow2 enb_slow2 level_shifter
xen_slow3 vdd_slow logic_dead 0 in_slow3 en_slow3 enb_slow3 level_shifter
xmn_slow0 sig en_slow0  sig 0        sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_slow1 sig en_slow1  sig 0        sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_slow2 sig en_slow2  sig 0        sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_slow3 sig en_slow3  sig 0        sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp_slow0 sig enb_slow0 sig vdd_slow sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_slow1 sig enb_slow1 sig vdd_slow sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_slow2 sig enb_slow2 sig vdd_slow sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp_slow3 sig enb_slow3 sig vdd_slow sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cen_slow0  en_slow0  0 10f
cen_slow1  en_slow1  0 10f
cen_slow2  en_slow2  0 10f
cen_slow3  en_slow3  0 10f
cenb_slow0 enb_slow0 0 10f
cenb_slow1 enb_slow1 0 10f
cenb_slow2 enb_slow2 0 10f
cenb_slow3 enb_slow3 0 10f

.control
set num_threads=1
save v(in) v(out_h) v(outb_h) i(vdd)
+ v(en_fast0) v(en_fast1) v(en_fast2) v(en_fast3)
+ v(enb_fast0) v(enb_fast1) v(enb_fast2) v(enb_fast3)
+ v(en_slow0) v(en_slow1) v(en_slow2) v(en_slow3)
+ v(enb_slow0) v(enb_slow1) v(enb_slow2) v(enb_slow3)

* Thresholds are set before the runs, where no node vector shadows vdd.
let half_in   = vdd_logic / 2
let half_out  = vdd / 2
let off_h     = 0.1 * vdd
let off_hb    = 0.9 * vdd
let fast_read = fast_ramp + 20u
let slow_read = slow_ramp + 20u
let end_time  = slow_read + 1u

* ---------------------------------------------------------------- delay and static current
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

* ---------------------------------------------------------------- power-up
* An enable counts as on unless out_h is below a tenth of vdd and outb_h
* above nine tenths, so a shifter left half-way is caught too.
tran 10n $&end_time

let enables_on = 0
let peak_v = 0
foreach copy 0 1 2 3
  meas tran h_fast$copy   find v(en_fast$copy)  at=$&fast_read
  meas tran hb_fast$copy  find v(enb_fast$copy) at=$&fast_read
  meas tran top_fast$copy max  v(en_fast$copy)
  meas tran h_slow$copy   find v(en_slow$copy)  at=$&slow_read
  meas tran hb_slow$copy  find v(enb_slow$copy) at=$&slow_read
  meas tran top_slow$copy max  v(en_slow$copy)
  let enables_on = enables_on + ((h_fast$copy gt off_h) | (hb_fast$copy lt off_hb))
  let enables_on = enables_on + ((h_slow$copy gt off_h) | (hb_slow$copy lt off_hb))
  let peak_v = max(peak_v, max(top_fast$copy, top_slow$copy))
end

echo "enables_on = $&enables_on"
echo "enables_peak_v = $&peak_v"
.endc
.end
