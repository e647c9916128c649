* ---------------------------------------------------------------- dig_ramp_analog.spice
* Dig-Ramp analog section, leaf cells joined
* ----------------------------------------------------------------

.subckt dig_ramp_analog vdd vss vdd_logic ain0 ain1 ain2 ain3 vramp0
+ en0 en1 en2 en3 track reset cmp_live trim0 trim1 trim2 trim3 trim4 cmp

* ---------------------------------------------------------------- bias
xbias      vdd vss vbp vbpc bias

* ---------------------------------------------------------------- input path
xmux       vdd vss ain0 ain1 ain2 ain3 vmux
+          en_h0 en_h1 en_h2 en_h3 en_hb0 en_hb1 en_hb2 en_hb3 mux4
xhold      vdd vss vmux vhold track_h track_hb track_hold

* ---------------------------------------------------------------- ramp
* The fine switch is held in coarse mode until the fine pin is built.
xreference vdd vss vramp0 vbp vbpc vss vdd vbpr vbpcr ramp_reference
xsource    vdd vbpr vbpcr trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 vramp ramp_source
xcap       vramp vramp0 reset_h vss ramp_cap

* ---------------------------------------------------------------- comparator
xcomp      vdd vss vramp vhold vbp vbpc clamp_h cmp_h comparator
xdown      vdd_logic vss cmp_h cmp level_down

* ---------------------------------------------------------------- level shifters
xshift_en0    vdd vdd_logic vss en0   en_h0    en_hb0    level_shifter
xshift_en1    vdd vdd_logic vss en1   en_h1    en_hb1    level_shifter
xshift_en2    vdd vdd_logic vss en2   en_h2    en_hb2    level_shifter
xshift_en3    vdd vdd_logic vss en3   en_h3    en_hb3    level_shifter
xshift_track  vdd vdd_logic vss track track_h  track_hb  level_shifter
xshift_reset  vdd vdd_logic vss reset reset_h  reset_hb  level_shifter
xshift_live   vdd vdd_logic vss cmp_live live_h clamp_h level_shifter
xshift_trim0  vdd vdd_logic vss trim0 trim_hb0 trim_h0   level_shifter
xshift_trim1  vdd vdd_logic vss trim1 trim_hb1 trim_h1   level_shifter
xshift_trim2  vdd vdd_logic vss trim2 trim_hb2 trim_h2   level_shifter
xshift_trim3  vdd vdd_logic vss trim3 trim_hb3 trim_h3   level_shifter
xshift_trim4  vdd vdd_logic vss trim4 trim_hb4 trim_h4   level_shifter

* ---------------------------------------------------------------- wire estimates
* routes between blocks, 1 fF for each 10 um
cwire_vmux    vmux    vss 8f
cwire_vhold   vhold   vss 6f
cwire_vramp   vramp   vss 10f
cwire_cmp     cmp_h   vss 4f
cwire_vbp     vbp     vss 15f
cwire_vbpc    vbpc    vss 15f
cwire_vbpr    vbpr    vss 15f
cwire_vbpcr   vbpcr   vss 15f

.ends dig_ramp_analog
