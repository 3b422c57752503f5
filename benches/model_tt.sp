* Written by python3 -m aegpyro.modelbench --card from the model bench at tt; do not edit.
.model aegchan aegpyrochannel
+ tfit=27
+ riref=647259.086
+ vsign=5e-06
+ dac_base=24.0411898
+ kel_hi=1.02051635
+ kel_tc_hi=0.000141307258
+ cel_minus_hi=1.24398089e-13
+ cel_tc_minus_hi=-2.83894061e-05
+ cj_minus_hi=1.1323187e-14
+ cj_tc_minus_hi=-4.03802051e-05
+ cel_plus_hi=1.25235803e-13
+ cel_tc_plus_hi=-9.3710181e-07
+ cj_plus_hi=1.07628989e-14
+ cj_tc_plus_hi=-0.000330305555
+ kel_lo=1.02133937
+ kel_tc_lo=0.000104565992
+ cel_minus_lo=9.55907231e-13
+ cel_tc_minus_lo=-2.56162017e-05
+ cj_minus_lo=4.11642834e-14
+ cj_tc_minus_lo=0.000270708293
+ cel_plus_lo=9.66696435e-13
+ cel_tc_plus_lo=2.05643009e-05
+ cj_plus_lo=3.59451517e-14
+ cj_tc_plus_lo=-0.000507673227
+ ileak_base_hi=6.1705146e-15
+ ileak_hi=3.60539927e-15
+ ileak_tc_hi=0.11297055
+ ileak_base_lo=4.74135016e-15
+ ileak_lo=4.95694839e-15
+ ileak_tc_lo=0.120925555
+ a0=15011.8131
+ a0_tc=5.74208987e-05
+ fp1=617.808959
+ fp1_tc=0.00195198038
+ fp2=31358461.1
+ vos=-0.000222493693
+ vos_tc=-1.56904906e-06
+ cin=1.13949245e-12
+ gbuf=0.844150249
+ vbuf=-0.00234207703
+ von_down=0.519966376
+ n_down=1.33437666
+ von_up=0.576583906
+ n_up=1.50766847
+ cclamp_minus=7.73541439e-16
+ cclamp_tc_minus=1.78574605e-17
+ cclamp_plus=-3.03903054e-16
+ cclamp_tc_plus=-1.04655471e-17
