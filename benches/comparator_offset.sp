comparator_offset: input-referred trip point at 0.9 V
* ---------------------------------------------------------------- comparator_offset.sp
* Trip point at 0.9 V common mode, one mismatch sample
* ----------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param common = 0.9

* ---------------------------------------------------------------- sources

vdd       vdd       0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}

vramp_src ramp_src 0 {common}
rramp     ramp_src vramp 1k
cramp     vramp 0 20p
vhold_src hold_src 0 {common}
rhold     hold_src vhold 10k
chold     vhold 0 2p

* ---------------------------------------------------------------- comparator and its loads

xbias vdd 0 vbp vbpc bias
xcmp  vdd 0 vramp vhold vbp vbpc 0 out comparator
xdown vdd_logic 0 out cmp level_down
xload buffered cmp vdd_logic 0 sg13g2_buf_1

* The sweep's first point is steered to the running bias and to the ramp-side
* state, 30 mV below the trip. Without these values most mismatch samples
* needed gmin stepping, and some ngspice's transient fallback, at the cold
* corners.
.nodeset v(vbp)={vdd - 1.17}            v(vbpc)={vdd - 1.77}
.nodeset v(xbias.vbn)=0.67              v(xbias.vbnc)=1.55
.nodeset v(xbias.nd)=0.67               v(xbias.ns)=0.06
.nodeset v(xbias.bleed1)={vdd - 1.35}   v(xbias.kick)=0
.nodeset v(xcmp.common_source)=2.2
.nodeset v(xcmp.vtail)={vdd - 0.98}     v(xcmp.tail_sink)=0.92
.nodeset v(xcmp.mirror)=1.05            v(xcmp.stage1)=0.06
.nodeset v(xcmp.stage2)={vdd}           v(out)=0
.nodeset v(cmp)={vdd_logic}             v(buffered)={vdd_logic}

.csparam half_supply = {vdd/2}
.csparam ideal       = {common}

* ---------------------------------------------------------------- analysis
* The sweep spans +-30 mV, about 15 sigma of the offset. A sample that trips
* outside it leaves offset_mv undefined and fails the run.

.control
set num_threads=1
save out
dc vramp_src 0.87 0.93 20u
meas dc trip when out=$&half_supply rise=1
let offset_mv = (trip - ideal) * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
