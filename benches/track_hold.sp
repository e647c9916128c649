track_hold settling, pedestal and droop through the mux
* ---------------------------------------------------------------- track_hold.sp
* Track-and-hold settling, pedestal and droop
* ----------------------------------------------------------------

* ---------------------------------------------------------------- defaults for a hand run
.param vdd=3.3 vdd_logic=1.2
.csparam vdd={vdd}
.csparam vdd_logic={vdd_logic}

* ---------------------------------------------------------------- supplies
vdd  vdd       0 {vdd}
vlog vdd_logic 0 {vdd_logic}

* ---------------------------------------------------------------- control
* Channel 0 stays enabled, and track starts high, so that no node floats at
* the operating point. Track phases: 0-4 us at 0.3 V, 5-9 us after the step
* to 1.5 V, 10-14 us at 1.45 V.
ven  en_drive    0 {vdd_logic}
vtr  track_drive 0 pwl(0 {vdd_logic} 4u {vdd_logic} 4.0002u 0
+                      5u 0 5.0002u {vdd_logic} 9u {vdd_logic} 9.0002u 0
+                      10u 0 10.0002u {vdd_logic} 14u {vdd_logic} 14.0002u 0)
ren  en_drive    en_r    100
rtr  track_drive track_r 100
xben en    en_r    vdd_logic 0 sg13g2_buf_1
xbof off   0       vdd_logic 0 sg13g2_buf_1
xbtr track track_r vdd_logic 0 sg13g2_buf_1

xls0 vdd vdd_logic 0 en    en_h0   en_hb0   level_shifter
xls1 vdd vdd_logic 0 off   en_h1   en_hb1   level_shifter
xls2 vdd vdd_logic 0 off   en_h2   en_hb2   level_shifter
xls3 vdd vdd_logic 0 off   en_h3   en_hb3   level_shifter
xlst vdd vdd_logic 0 track track_h track_hb level_shifter

* ---------------------------------------------------------------- inputs through 100 kOhm
vsrc src0 0 pwl(0 0.3 5u 0.3 5.01u 1.5 10u 1.5 10.01u 1.45 14.1u 1.45 14.11u 0.3)
vin1 src1 0 0.9
vin2 src2 0 1.5
vin3 src3 0 0.3
rs0  src0 ain0 100k
rs1  src1 ain1 100k
rs2  src2 ain2 100k
rs3  src3 ain3 100k

* ---------------------------------------------------------------- mux and track-and-hold
xmux vdd 0 ain0 ain1 ain2 ain3 vsample en_h0 en_h1 en_h2 en_h3 en_hb0 en_hb1 en_hb2 en_hb3 mux4
xth  vdd 0 vsample vhold track_h track_hb track_hold

* Comparator input, an estimate: gate of the held-side PMOS and its route
ccomp vhold 0 100f

.control
set num_threads=1
save v(track) v(vhold) v(src0)

* The switch counts as opening when track leaves 90 % of the logic rail,
* before the level shifter's edge couples into the held node.
let edge = 0.9 * vdd_logic
tran 5n 78.2u 0 20n

meas tran open_low  when v(track)=$&edge fall=1
meas tran open_high when v(track)=$&edge fall=2

let after_low  = open_low + 0.5u
let after_high = open_high + 0.5u
meas tran held_low   find v(vhold) at=$&open_low
meas tran settled_low find v(vhold) at=$&after_low
meas tran held_high  find v(vhold) at=$&open_high
meas tran settled_high find v(vhold) at=$&after_high
meas tran final_high find v(src0) at=$&open_high

* Droop runs from the input move, after the switch has opened, for 64 us.
meas tran droop_start find v(vhold) at=14.1u
meas tran droop_end   find v(vhold) at=78.1u

let settle_mv         = 1000 * abs(held_high - final_high)
let pedestal_mv       = 1000 * (settled_high - held_high)
let pedestal_low_mv   = 1000 * (settled_low - held_low)
let pedestal_shift_mv = pedestal_mv - pedestal_low_mv
let droop_mv          = 1000 * abs(droop_end - droop_start)
echo "settle_mv = $&settle_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_low_mv = $&pedestal_low_mv"
echo "pedestal_shift_mv = $&pedestal_shift_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
