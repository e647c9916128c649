Bias and ramp reference start-up from supply ramps of 1 us and 100 us
* ---------------------------------------------------------------- startup.sp
* Bias and reference start-up, live currents
* ----------------------------------------------------------------

.param fast_ramp = 1u
.param slow_ramp = 100u
.csparam fast_ramp = {fast_ramp}
.csparam slow_ramp = {slow_ramp}

* ---------------------------------------------------------------- supplies
* The ramped supplies read vdd in the operating point and the supply sweep,
* where every copy runs. Unpowered copies there left it to ngspice's transient
* fallback, and their leakage moved the swept current. For the transient
* their DC value is set to 0 V, so the ramped copies start from rest while
* the live copy starts from its operating point.
vfast       fast_supply 0 dc {vdd} pwl(0 0 {fast_ramp} {vdd})
rfast       fast_supply vdd_fast 10
cfast       vdd_fast 0 100p
vslow       slow_supply 0 dc {vdd} pwl(0 0 {slow_ramp} {vdd})
rslow       slow_supply vdd_slow 10
cslow       vdd_slow 0 100p
vlive       live_supply 0 {vdd}
rlive       live_supply vdd_live 10
clive       vdd_live 0 100p

* ---------------------------------------------------------------- bias and reference under test, three copies
xbias_fast  vdd_fast 0 vbp_fast vbpc_fast bias
xbias_slow  vdd_slow 0 vbp_slow vbpc_slow bias
xbias_live  vdd_live 0 vbp_live vbpc_live bias
xreference_fast vdd_fast 0 start_fast vbp_fast vbpc_fast 0 vdd_fast vbpr_fast vbpcr_fast ramp_reference
xreference_slow vdd_slow 0 start_slow vbp_slow vbpc_slow 0 vdd_slow vbpr_slow vbpcr_slow ramp_reference
xreference_live vdd_live 0 start_live vbp_live vbpc_live 0 vdd_live vbpr_live vbpcr_live ramp_reference

* Only the live copy is steered to the running state, so its operating point
* is the reference that both ramps must reach. Every node of its loops and of
* its comparator gets a value.
.nodeset v(vbp_live)={vdd - 1.25}        v(vbpc_live)={vdd - 2.0}
.nodeset v(xbias_live.vbn)=0.62          v(xbias_live.vbnc)=1.45
.nodeset v(xbias_live.nd)=0.62           v(xbias_live.ns)=0.07
.nodeset v(xbias_live.kick)=0
.nodeset v(vbpr_live)={vdd - 1.1}        v(vbpcr_live)={vdd - 1.8}
.nodeset v(xreference_live.amp_out)=1.05 v(xreference_live.vsense)=0.25
.nodeset v(xreference_live.mirror)=0.82  v(xreference_live.tail)=1.65
.nodeset v(xreference_live.tail_source)={vdd - 0.3}
.nodeset v(xreference_live.fine_gate)={vdd}
.nodeset v(xcomparator_live.common_source)={vdd - 1.26}
.nodeset v(xcomparator_live.vtail)={vdd - 0.98}
.nodeset v(xcomparator_live.mirror)=1.24 v(xcomparator_live.tail_sink)=0.97
.nodeset v(xcomparator_live.stage1)=0    v(xcomparator_live.stage2)={vdd}
.nodeset v(out_live)=0

* ---------------------------------------------------------------- loads on vbpr and vbpcr
* Ramp sources at trim code 31. A group that is switched off leaves its
* stack floating on leakage, and the operating point then fails to converge
* at ss_hot whatever the nodesets. The load on vbpr and vbpcr is the same at
* every code.
xsource_fast  vdd_fast vbpr_fast vbpcr_fast 0 0 0 0 0 ramp_fast ramp_source
xsource_slow  vdd_slow vbpr_slow vbpcr_slow 0 0 0 0 0 ramp_slow ramp_source
xsource_live  vdd_live vbpr_live vbpcr_live 0 0 0 0 0 ramp_live ramp_source
* the ramp is held in reset at its start voltage, as it is at power-up
xcap_fast   ramp_fast start_fast vdd_fast 0 ramp_cap
xcap_slow   ramp_slow start_slow vdd_slow 0 ramp_cap
xcap_live   ramp_live start_live vdd_live 0 ramp_cap
rstart_fast start start_fast 1k
rstart_slow start start_slow 1k
rstart_live start start_live 1k
vstart      start 0 0.25

xcomparator_fast  vdd_fast 0 ramp_fast hold vbp_fast vbpc_fast 0 out_fast comparator
xcomparator_slow  vdd_slow 0 ramp_slow hold vbp_slow vbpc_slow 0 out_slow comparator
xcomparator_live  vdd_live 0 ramp_live hold vbp_live vbpc_live 0 out_live comparator
vhold       hold 0 0.9

* ---------------------------------------------------------------- reference probes
* A copy of the bias reference unit, its drain held 1.2 V below the supply as
* the diode's own drain is.
xprobe_fast drain_fast vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=2u l=2u ng=2 m=1
+ as=0.68p ad=0.38p ps=5.36u pd=2.76u
xprobe_slow drain_slow vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=2u l=2u ng=2 m=1
+ as=0.68p ad=0.38p ps=5.36u pd=2.76u
xprobe_live drain_live vbp_live vdd_live vdd_live sg13_hv_pmos w=2u l=2u ng=2 m=1
+ as=0.68p ad=0.38p ps=5.36u pd=2.76u
vprobe_fast vdd_fast drain_fast 1.2
vprobe_slow vdd_slow drain_slow 1.2
vprobe_live vdd_live drain_live 1.2

* A copy of the reference's coarse diode, its drain held 1.1 V below the
* supply as the diode's own drain is, carries the reference current.
xcopy_fast  copy_fast vbpr_fast vdd_fast vdd_fast sg13_hv_pmos w=12u l=7.8u ng=40 m=1
+ as=2.37p ad=2.28p ps=28.4u pd=27.2u
xcopy_slow  copy_slow vbpr_slow vdd_slow vdd_slow sg13_hv_pmos w=12u l=7.8u ng=40 m=1
+ as=2.37p ad=2.28p ps=28.4u pd=27.2u
xcopy_live  copy_live vbpr_live vdd_live vdd_live sg13_hv_pmos w=12u l=7.8u ng=40 m=1
+ as=2.37p ad=2.28p ps=28.4u pd=27.2u
vcopy_fast  vdd_fast copy_fast 1.1
vcopy_slow  vdd_slow copy_slow 1.1
vcopy_live  vdd_live copy_live 1.1

.control
set num_threads=1
option klu

* ---------------------------------------------------------------- live operating point
op
let live_current = -i(vprobe_live)
let live_reference = -i(vcopy_live)
set live_value = "$&live_current"
set reference_value = "$&live_reference"

* ---------------------------------------------------------------- supply coefficient
* The live copy is swept over the supply range from its operating point.
dc vlive 3.0 3.6 0.3
let swept = -i(vprobe_live)
let supply_coefficient_pct_v = (swept[2] - swept[0]) / swept[1] / 0.6 * 100
let swept_reference = -i(vcopy_live)
let reference_coefficient_pct_v = (swept_reference[2] - swept_reference[0]) / swept_reference[1] / 0.6 * 100
echo "supply_coefficient_pct_v = $&supply_coefficient_pct_v"
echo "reference_coefficient_pct_v = $&reference_coefficient_pct_v"

* ---------------------------------------------------------------- both ramps
* A start from rest with uic stepped the live copy's supply at time zero, and
* the transient then stalled on it at tt with the bias extracted.
alter vfast dc = 0
alter vslow dc = 0
tran 20n 140u 0 50n
let live = $live_value
let live_ref = $reference_value
let fast = -i(vprobe_fast)
let slow = -i(vprobe_slow)
let fast_ref = -i(vcopy_fast)
let slow_ref = -i(vcopy_slow)
meas tran fast_final find fast at=139.9u
meas tran slow_final find slow at=139.9u
meas tran fast_ref_final find fast_ref at=139.9u
meas tran slow_ref_final find slow_ref at=139.9u

* last time outside the 2 % band, counted from the supply reaching its value
let fast_outside = abs(fast - fast_final) gt 0.02 * abs(fast_final)
let slow_outside = abs(slow - slow_final) gt 0.02 * abs(slow_final)
let fast_ref_outside = abs(fast_ref - fast_ref_final) gt 0.02 * abs(fast_ref_final)
let slow_ref_outside = abs(slow_ref - slow_ref_final) gt 0.02 * abs(slow_ref_final)
let fast_settle = vecmax(time * fast_outside) - fast_ramp
let slow_settle = vecmax(time * slow_outside) - slow_ramp
let fast_ref_settle = vecmax(time * fast_ref_outside) - fast_ramp
let slow_ref_settle = vecmax(time * slow_ref_outside) - slow_ramp
let worse = fast_settle
if slow_settle gt fast_settle
  let worse = slow_settle
end
if worse lt 0
  let worse = 0
end
let worse_ref = fast_ref_settle
if slow_ref_settle gt fast_ref_settle
  let worse_ref = slow_ref_settle
end
if worse_ref lt 0
  let worse_ref = 0
end

* A ramp that leaves the bias or the reference in a zero-current state ends
* away from the live current. Its settling time is then left undefined, so
* the run errors out.
let fast_error = abs(fast_final / live - 1)
let slow_error = abs(slow_final / live - 1)
if fast_error le 0.02
  if slow_error le 0.02
    let settle_us = worse * 1e6
  end
end
let fast_ref_error = abs(fast_ref_final / live_ref - 1)
let slow_ref_error = abs(slow_ref_final / live_ref - 1)
if fast_ref_error le 0.02
  if slow_ref_error le 0.02
    let reference_settle_us = worse_ref * 1e6
  end
end

let iref_ua = live * 1e6
let reference_ua = live_ref * 1e6
echo "iref_ua = $&iref_ua"
echo "reference_ua = $&reference_ua"
echo "settle_us = $&settle_us"
echo "reference_settle_us = $&reference_settle_us"
.endc
.end
