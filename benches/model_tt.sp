* Written by python3 -m aegpyro.modelbench --card from the model bench at tt; do not edit.
.model aegchan aegpyrochannel
+ tfit=27
+ riref=647259.086
+ tstep_width=1
+ tstep_hi=65.0599261
+ tstep_lo=59.4691214
+ dac_base=24.0396138
+ kel_hi=1.02041079
+ kel_tc_hi=0.000166011701
+ cel_hi=2.29249156e-13
+ cel_tc_hi=-1.11717333e-05
+ cel_step_hi=0.00547670531
+ cj_hi=2.49098796e-14
+ cj_tc_hi=-7.57033505e-05
+ cj_step_hi=-0.0220541228
+ kel_lo=1.0199577
+ kel_tc_lo=0.000117324001
+ cel_lo=1.30282095e-12
+ cel_tc_lo=-1.87784965e-05
+ cel_step_lo=0.0106661745
+ cj_lo=5.40088717e-14
+ cj_tc_lo=0.000155078295
+ cj_step_lo=-0.115599392
+ a0=15011.8131
+ a0_tc=5.74209005e-05
+ fp1=617.808959
+ fp1_tc=0.00195198038
+ fp2=31358461.1
+ vos=-0.000222493693
+ cin=1.13949245e-12
+ gbuf=0.844150249
+ vbuf=-0.00234207703
+ von_down=0.519966376
+ n_down=1.33437666
+ von_up=0.576583906
+ n_up=1.50766847
+ cclamp=8.13767438e-16
+ cclamp_tc=1.22329671e-17
+ cclamp_step=-2.24635885e-15
