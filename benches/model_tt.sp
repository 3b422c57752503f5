* Written by python3 -m aegpyro.modelbench --card from the model bench at tt; do not edit.
.model aegchan aegpyrochannel
+ tfit=27
+ riref=647259.086
+ vsign=5e-06
+ dac_base=24.0374725
+ kel_hi=1.02059163
+ kel_tc_hi=0.000141382655
+ cel_minus_hi=1.24398092e-13
+ cel_tc_minus_hi=-2.83901553e-05
+ cj_minus_hi=1.1323189e-14
+ cj_tc_minus_hi=-4.03827842e-05
+ cel_plus_hi=1.25235801e-13
+ cel_tc_plus_hi=-9.36103739e-07
+ cj_plus_hi=1.07628985e-14
+ cj_tc_plus_hi=-0.000330302053
+ kel_lo=1.02143325
+ kel_tc_lo=0.000104624413
+ cel_minus_lo=9.55907248e-13
+ cel_tc_minus_lo=-2.56173276e-05
+ cj_minus_lo=4.11642866e-14
+ cj_tc_minus_lo=0.000270702276
+ cel_plus_lo=9.66696458e-13
+ cel_tc_plus_lo=2.05651778e-05
+ cj_plus_lo=3.59451572e-14
+ cj_tc_plus_lo=-0.000507668563
+ ileak_base_hi=6.1744752e-15
+ ileak_hi=3.58924478e-15
+ ileak_tc_hi=0.113074959
+ ileak_base_lo=4.84914642e-15
+ ileak_lo=4.90452267e-15
+ ileak_tc_lo=0.121171732
+ a0=14987.9191
+ a0_tc=0.000935398497
+ fp1=614.563099
+ fp1_tc=0.000989758624
+ fp2=1e+12
+ vos=-4.01991585e-05
+ vos_tc=-6.20315886e-06
+ cin=1.44316426e-13
+ gbuf=0.844152522
+ vbuf=-0.00234389629
+ von_down=0.519966376
+ n_down=1.33437666
+ von_up=0.576583906
+ n_up=1.50766847
+ cclamp_minus=7.73541439e-16
+ cclamp_tc_minus=1.78574605e-17
+ cclamp_plus=-3.03903054e-16
+ cclamp_tc_plus=-1.04655471e-17
