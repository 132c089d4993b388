* ============================================================================
* vco.sp                    three-stage starved ring with band bank
* ============================================================================

.subckt vco vctrl band4 band3 band2 band1 band0 out vdd vss

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
xstage1 ring3 ring1 tap1 vctrl vdd vss vco_stage
xstage2 ring1 ring2 tap2 vctrl vdd vss vco_stage
xstage3 ring2 ring3 out  vctrl vdd vss vco_stage

* ----------------------------------------------------------------------------
* Band banks and their plate drivers
* ----------------------------------------------------------------------------
xdrive band4 band3 band2 band1 band0
+      pplate4 pplate3 pplate2 pplate1 pplate0
+      nplate4 nplate3 nplate2 nplate1 nplate0 vdd vss vco_drive

xbank1 ring1 pplate4 pplate3 pplate2 pplate1 pplate0
+      nplate4 nplate3 nplate2 nplate1 nplate0 vdd vss vco_bank
xbank2 ring2 pplate4 pplate3 pplate2 pplate1 pplate0
+      nplate4 nplate3 nplate2 nplate1 nplate0 vdd vss vco_bank
xbank3 ring3 pplate4 pplate3 pplate2 pplate1 pplate0
+      nplate4 nplate3 nplate2 nplate1 nplate0 vdd vss vco_bank

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* tap1 and tap2 are dummy taps. They keep the three ring nodes equally loaded.
cring1   ring1   vss {cwire}
cring2   ring2   vss {cwire}
cring3   ring3   vss {cwire}
ctap1    tap1    vss {cwire}
ctap2    tap2    vss {cwire}
cpplate4 pplate4 vss {cwire}
cpplate3 pplate3 vss {cwire}
cpplate2 pplate2 vss {cwire}
cpplate1 pplate1 vss {cwire}
cpplate0 pplate0 vss {cwire}
cnplate4 nplate4 vss {cwire}
cnplate3 nplate3 vss {cwire}
cnplate2 nplate2 vss {cwire}
cnplate1 nplate1 vss {cwire}
cnplate0 nplate0 vss {cwire}

.ends vco
