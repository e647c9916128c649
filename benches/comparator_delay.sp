comparator_delay: trip delay against common mode
* ---------------------------------------------------------------- comparator_delay.sp
* Trip delay over common modes 0.3 to 1.5 V
* ----------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param slope = 20e3
.param lead  = 0.1
.param start = 2u

* ---------------------------------------------------------------- one common mode
* Each slice has its own bias cell and ramp, so the five trips are independent.
* The ramp waits at common - lead until start, which lets the bias and the
* first stage settle, then runs at 20 mV/us through the crossing.

.subckt delay_slice vdd vdd_logic vramp vhold cmp common=0.9
vramp_src ramp_src 0 pwl(0 {common-lead} {start} {common-lead} {start+2*lead/slope} {common+lead})
rramp     ramp_src vramp 1k
cramp     vramp 0 20p
vhold_src hold_src 0 {common}
rhold     hold_src vhold 10k
chold     vhold 0 2p
xbias     vdd 0 vbp vbpc bias
xcmp      vdd 0 vramp vhold vbp vbpc 0 out comparator
xdown     vdd_logic 0 out cmp level_down
xload     buffered cmp vdd_logic 0 sg13g2_buf_1

* The operating point is steered to the running bias and to the ramp-side
* state of the comparator. Without these values it needed gmin or source
* stepping at every corner, and ngspice's transient fallback at ss_cold. The
* common source sits about 1.5 V above the ramp and follows it at 0.75 V/V.
.nodeset v(vbp)={vdd - 1.17}            v(vbpc)={vdd - 1.77}
.nodeset v(xbias.vbn)=0.67              v(xbias.vbnc)=1.55
.nodeset v(xbias.nd)=0.67               v(xbias.ns)=0.06
.nodeset v(xbias.bleed1)={vdd - 1.35}   v(xbias.kick)=0
.nodeset v(xcmp.common_source)={1.55 + 0.75 * (common - lead)}
.nodeset v(xcmp.vtail)={vdd - 0.98}     v(xcmp.tail_sink)=0.92
.nodeset v(xcmp.mirror)=1.05            v(xcmp.stage1)=0.06
.nodeset v(xcmp.stage2)={vdd}           v(out)=0
.nodeset v(cmp)={vdd_logic}             v(buffered)={vdd_logic}
.ends

* ---------------------------------------------------------------- supplies and slices

vdd       vdd       0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}

x0p3 vdd vdd_logic ramp_0p3 hold_0p3 cmp_0p3 delay_slice common=0.3
x0p6 vdd vdd_logic ramp_0p6 hold_0p6 cmp_0p6 delay_slice common=0.6
x0p9 vdd vdd_logic ramp_0p9 hold_0p9 cmp_0p9 delay_slice common=0.9
x1p2 vdd vdd_logic ramp_1p2 hold_1p2 cmp_1p2 delay_slice common=1.2
x1p5 vdd vdd_logic ramp_1p5 hold_1p5 cmp_1p5 delay_slice common=1.5

* the converter's code range reaches past the row's common modes at both ends
x0p25 vdd vdd_logic ramp_0p25 hold_0p25 cmp_0p25 delay_slice common=0.25
x1p6  vdd vdd_logic ramp_1p6  hold_1p6  cmp_1p6  delay_slice common=1.6

* ---------------------------------------------------------------- tail headroom
* Both inputs at 1.6 V, the top of the code range, balanced as at the trip.
xbias_top vdd 0 vbp_top vbpc_top bias
xcmp_top  vdd 0 top_common top_common vbp_top vbpc_top 0 out_top comparator
vtop      top_common 0 1.6

* balanced, with the first stage's two sides level
.nodeset v(vbp_top)={vdd - 1.17}        v(vbpc_top)={vdd - 1.77}
.nodeset v(xbias_top.vbn)=0.67          v(xbias_top.vbnc)=1.55
.nodeset v(xbias_top.nd)=0.67           v(xbias_top.ns)=0.06
.nodeset v(xbias_top.bleed1)={vdd - 1.35} v(xbias_top.kick)=0
.nodeset v(xcmp_top.common_source)=2.7
.nodeset v(xcmp_top.vtail)={vdd - 0.98} v(xcmp_top.tail_sink)=0.92
.nodeset v(xcmp_top.mirror)=0.98        v(xcmp_top.stage1)=0.97
.nodeset v(xcmp_top.stage2)={vdd / 2}   v(out_top)={vdd / 2}

* A copy of the tail device is set to the top copy's gate and drain voltages
* after its operating point, because an extracted comparator renumbers its
* devices and only its nets can be probed.
vreplica_gate  replica_gate  0 0
vreplica_drain replica_drain 0 0
xreplica replica_drain replica_gate vdd vdd sg13_hv_pmos w=96u l=4u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

.csparam half_logic = {vdd_logic/2}
.csparam stop       = {start + lead/slope + 0.5u}
.csparam settled    = {start}

* ---------------------------------------------------------------- analysis

.control
set num_threads=1
save ramp_0p3 hold_0p3 cmp_0p3 ramp_0p6 hold_0p6 cmp_0p6 ramp_0p9 hold_0p9 cmp_0p9
save ramp_1p2 hold_1p2 cmp_1p2 ramp_1p5 hold_1p5 cmp_1p5
save ramp_0p25 hold_0p25 cmp_0p25 ramp_1p6 hold_1p6 cmp_1p6
save xcmp_top.vtail xcmp_top.common_source

* tail margin, vds less the saturation voltage
op
let tail_gate  = v(xcmp_top.vtail)
let tail_drain = v(xcmp_top.common_source)
alter vreplica_gate  dc = $&tail_gate
alter vreplica_drain dc = $&tail_drain
op
let tail_margin_mv = 1e3 * (@n.xreplica.nsg13_hv_pmos[vds] - @n.xreplica.nsg13_hv_pmos[vdss])
echo "tail_margin_mv = $&tail_margin_mv"

tran 1n $&stop 0 2n

* delay per common mode
let delays = vector(5)

let difference_0p3 = ramp_0p3 - hold_0p3
meas tran cross_0p3 when difference_0p3=0 rise=1
meas tran trip_0p3  when cmp_0p3=$&half_logic fall=1 td=$&settled
let delay_ns_0p3 = (trip_0p3 - cross_0p3) * 1e9
let delays[0] = delay_ns_0p3
echo "delay_ns_0p3 = $&delay_ns_0p3"

let difference_0p6 = ramp_0p6 - hold_0p6
meas tran cross_0p6 when difference_0p6=0 rise=1
meas tran trip_0p6  when cmp_0p6=$&half_logic fall=1 td=$&settled
let delay_ns_0p6 = (trip_0p6 - cross_0p6) * 1e9
let delays[1] = delay_ns_0p6
echo "delay_ns_0p6 = $&delay_ns_0p6"

let difference_0p9 = ramp_0p9 - hold_0p9
meas tran cross_0p9 when difference_0p9=0 rise=1
meas tran trip_0p9  when cmp_0p9=$&half_logic fall=1 td=$&settled
let delay_ns_0p9 = (trip_0p9 - cross_0p9) * 1e9
let delays[2] = delay_ns_0p9
echo "delay_ns_0p9 = $&delay_ns_0p9"

let difference_1p2 = ramp_1p2 - hold_1p2
meas tran cross_1p2 when difference_1p2=0 rise=1
meas tran trip_1p2  when cmp_1p2=$&half_logic fall=1 td=$&settled
let delay_ns_1p2 = (trip_1p2 - cross_1p2) * 1e9
let delays[3] = delay_ns_1p2
echo "delay_ns_1p2 = $&delay_ns_1p2"

let difference_1p5 = ramp_1p5 - hold_1p5
meas tran cross_1p5 when difference_1p5=0 rise=1
meas tran trip_1p5  when cmp_1p5=$&half_logic fall=1 td=$&settled
let delay_ns_1p5 = (trip_1p5 - cross_1p5) * 1e9
let delays[4] = delay_ns_1p5
echo "delay_ns_1p5 = $&delay_ns_1p5"

* code-range ends, outside the spread
let difference_0p25 = ramp_0p25 - hold_0p25
meas tran cross_0p25 when difference_0p25=0 rise=1
meas tran trip_0p25  when cmp_0p25=$&half_logic fall=1 td=$&settled
let delay_ns_0p25 = (trip_0p25 - cross_0p25) * 1e9
echo "delay_ns_0p25 = $&delay_ns_0p25"

let difference_1p6 = ramp_1p6 - hold_1p6
meas tran cross_1p6 when difference_1p6=0 rise=1
meas tran trip_1p6  when cmp_1p6=$&half_logic fall=1 td=$&settled
let delay_ns_1p6 = (trip_1p6 - cross_1p6) * 1e9
echo "delay_ns_1p6 = $&delay_ns_1p6"

* spread
let spread_ns = vecmax(delays) - vecmin(delays)
echo "spread_ns = $&spread_ns"
.endc

.end
