* ss_cold, mismatch sample
.lib /models/cornerMOSlv.lib mos_ss_mismatch
.lib /models/cornerMOShv.lib mos_ss_mismatch
.lib /models/cornerRES.lib res_wcs_mismatch
.lib /models/cornerCAP.lib cap_wcs_mismatch
.lib /models/cornerHBT.lib hbt_wcs_mismatch
.lib /models/cornerDIO.lib dio_ss
.option seed=3 method=gear reltol=1e-4 klu
.temp -40
.param vdd=3.0
.param vdig=1.08
