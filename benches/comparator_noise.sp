comparator_noise: input-referred noise at the trip point
* ---------------------------------------------------------------- comparator_noise.sp
* Input-referred noise at 0.9 V, from .noise
* ----------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param common = 0.9

* ---------------------------------------------------------------- sources
* The source resistors stay noisy, so the figure includes the kT/C of the
* hold and ramp capacitors as the comparator sees them.

vdd       vdd       0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}

vramp_src ramp_src 0 {common} ac 1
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

.csparam half_supply = {vdd/2}

* ---------------------------------------------------------------- analysis
* Bias the ramp input at the trip point first, so the common-source stage
* sits in its linear range. .noise must run on the default solver, not KLU.

.control
set num_threads=1
dc vramp_src 0.87 0.93 20u
meas dc trip when out=$&half_supply rise=1
alter vramp_src dc = $&trip

* gain to the common-source output
ac lin 1 1 1
let dc_gain = mag(v(xcmp.stage2))
set gain_value = $&dc_gain

* output noise over 1 kHz to 1 GHz
noise v(xcmp.stage2) vramp_src dec 20 1k 1g
setplot noise2
let noise_mv = onoise_total / $gain_value * 1e3
echo "dc_gain = $gain_value"
echo "noise_mv = $&noise_mv"
.endc

.end
