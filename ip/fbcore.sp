.subckt fbcore in out vcm iref sel_hi sel_lo code0 code1 code2 code3 code4 boost vf vfs rg
+ mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6
+ ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd vss

* BIAS
* Every well that floats on a signal (m, g, rg) is a port: its junction to the substrate or to
* the deep n-well is added a level up, where the extraction cannot see it. vf and vfs are
* joined a level up, so the servo loop can be opened on the drawn core.
xdac iref code0 code1 code2 code3 code4 boost idac vbp vdd vss trimdac
xrep vcm idac vf vfs rg vbp vdd vss replica

* NETWORKS
* four MIM units an element, w x l of 3.6 x 3.6 um (hi) and 10.5 x 10.5 um (lo); the layout script reads them from here
xhi in out sel_hi vf mh1 mh2 mh3 mh4 mh5 mh6 gh1 gh2 gh3 gh4 gh5 gh6 vdd vss fbnet units=1 mw=3.6 ml=3.6
xlo in out sel_lo vf ml1 ml2 ml3 ml4 ml5 ml6 gl1 gl2 gl3 gl4 gl5 gl6 vdd vss fbnet units=10 mw=10.5 ml=10.5
.ends fbcore
