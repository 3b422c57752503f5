* Written by python3 -m aegpyro.modelbench --card from the model bench at tt; do not edit.
.model aegchan aegpyrochannel
+ tfit=27
+ riref=647259.095
+ dac_base=24.0346849
+ kel_hi=1.01934165
+ kel_tc_hi=0.000149697555
+ cel_hi=2.29887063e-13
+ cj_hi=2.48543728e-14
+ kel_lo=1.02005053
+ kel_tc_lo=0.000109149199
+ cel_lo=1.30999714e-12
+ cj_lo=5.28056618e-14
+ a0=15011.8131
+ fp1=617.808962
+ fp2=31358461.1
+ vos=-0.000222493698
+ cin=1.13949245e-12
+ gbuf=0.844150249
+ vbuf=-0.00234207703
+ von_down=0.519966376
+ n_down=1.33437666
+ von_up=0.576583906
+ n_up=1.50766847
+ cclamp=1.0585137e-15
