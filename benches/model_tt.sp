* Written by python3 -m aegpyro.modelbench --card from the model bench at tt; do not edit.
.model aegchan aegpyrochannel
+ tfit=27
+ riref=647259.086
+ dac_base=24.0346887
+ kel_hi=1.01934152
+ kel_tc_hi=0.000149486748
+ cel_hi=2.29775017e-13
+ cj_hi=2.48915801e-14
+ kel_lo=1.02005037
+ kel_tc_lo=0.000108941805
+ cel_lo=1.30999717e-12
+ cj_lo=5.28056719e-14
+ a0=15011.8131
+ fp1=617.808958
+ fp2=31358461.1
+ vos=-0.000222493693
+ cin=1.13949245e-12
+ gbuf=0.844150249
+ vbuf=-0.00234207703
+ von_down=0.519966376
+ n_down=1.33437666
+ von_up=0.576583906
+ n_up=1.50766847
+ cclamp=1.0585137e-15
