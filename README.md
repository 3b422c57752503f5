# aegpyrochannel

aegpyrochannel is a two-range pyroelectric readout channel on SKY130 for an industrial NDIR gas monitor. Its datasheet is doc/datasheet.md. It is a resistive-feedback transimpedance amplifier whose 10 GOhm (hi) or 1 GOhm (lo) feedback is a chain of six sub-threshold PMOS pseudo-resistors. A replica of the chain's unit, run at a trimmed current, sets every element's gate, so the feedback resistance tracks process and temperature and is trimmed to within 10 % of nominal. A clamp between OUT and IN keeps the loop closed through a lamp overload. The feedback core is drawn in Magic, and the channel is simulated with its extraction.

```
            +---------------------------- fbcore (drawn) -------------------------+
 IREF -> ibias --itrim--> trimdac --Idac--> replica --VF (follower sinks)-------+ |
            | vbn          ^ code, boost      | VCM                             v |
            |              |                                                     |
 IN --------+------ sw_hi -- fbnet hi: 6 prcells, four MIM units an element ----+ |
 (detector) +------ sw_lo -- fbnet lo: 6 prcells, four MIM units an element ----+ |
            +-------------------------------------------------------------------|-+
            +------ clamp: two long nfets, conduct beyond about 0.45 V ---------+
 VCM --> ota (+)     IN --> ota (-)      ota out = OUT <------------------------+
 OUT --> bufcol (native follower, column switch) --> COL (2 pF)
 CLK RST_N RANGE TRIM_HI[4:0] TRIM_LO[4:0] --> chanctl --> SEL_HI SEL_LO CODE[4:0] BOOST
```

## Results

Every figure below comes from the CI run of commit 6326a37 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/aegpyrochannel.toml`, each bench's log under build/signoff/aegpyrochannel/spec), with the feedback core simulated from its Magic extraction and the OTA, bias, column buffer, clamp and logic cells from their schematics. The model rows compare the Verilog-A model, fitted at the same corner, with that channel. Each corner column holds that corner's worst case where a row has several (shunts, signs, lamp levels, mismatch samples). The last line of that run is SIGNOFF PASS: all 37 rows are met, the three faults of the configuration are caught, and signoff/pending is empty. signoff/fbcore.toml on the drawn core also gives SIGNOFF PASS: no DRC violation in either deck, LVS matches, and its own row, the hi network's Zt at 100 Hz at the typical code, is within 0.6 to 1.6 of 10 GOhm at every corner.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| chop_typical_hi, gain at 5 Hz, typical code | 0.95 to 1.05 | 0.986 | | | met |
| chop_typical_lo | 0.95 to 1.05 | 0.987 | | | met |
| chop_hi, gain at 5 Hz | 0.6 to 1.6 | 0.986 | 1.035 | 0.945 | met |
| chop_lo | 0.6 to 1.6 | 0.987 | 1.036 | 0.951 | met |
| zt_held_hi, Zt(100 Hz) / 10 GOhm | 0.6 to 1.6 | 0.998 | 1.045 | 0.954 | met |
| zt_held_lo, Zt(100 Hz) / 1 GOhm | 0.6 to 1.6 | 0.994 | 1.040 | 0.957 | met |
| zt_trimmed_hi, 40 samples, 0/27/70 C | at most 10 % | 4.60 % worst | | | met |
| zt_trimmed_lo | at most 10 % | 2.89 % worst | | | met |
| error before trim at code 16 (reported), 40 samples | | sigma 9.9 % (hi), 8.5 % (lo) | | | |
| bw_hi | 500 to 3000 Hz | 1124 Hz | 892 Hz | 1655 Hz | met |
| bw_lo | 500 to 3000 Hz | 1123 Hz | 920 Hz | 1311 Hz | met |
| bw_hi_mismatch (own row), 40 samples | 500 to 3000 Hz | | 683 to 1128 Hz | 1057 to 1864 Hz | met |
| bw_lo_mismatch (own row), 40 samples | 500 to 3000 Hz | | 727 to 1099 Hz | 1095 to 1579 Hz | met |
| zt_flat_hi (own row), \|Zt(5 Hz)\| / \|Zt(100 Hz)\|, 40 samples | 0.95 to 1.05 | | 0.999 to 1.006 | 0.996 to 0.999 | met |
| zt_flat_lo (own row), 40 samples | 0.95 to 1.05 | | 1.004 to 1.010 | 1.002 to 1.004 | met |
| pm_hi | at least 50 deg | 88.7 | 89.3 | 86.1 | met |
| pm_lo | at least 50 deg | 90.5 | 89.7 | 89.7 | met |
| pm_replica | at least 50 deg | 87.6 | 88.3 | 86.7 | met |
| noise_hi, 1 Hz to 1 kHz | at most 300 fA rms | 158.4 | 152.2 | 168.2 | met (stretch 200 met) |
| noise of the lo range (reported), 1 Hz to 1 kHz | | 189.7 | 180.5 | 203.6 | |
| psrr_hi (own row), input current per mV of VDD, worse of 5 Hz and 100 Hz | at most 20 fA/mV | 9.1 | 12.2 | 9.0 | met |
| psrr_lo (own row) | at most 200 fA/mV | 32.3 | 32.6 | 33.1 | met |
| settle_powerup_hi | at most 5 mV | 0.000003 | 0.00004 | 0.00004 | met |
| settle_powerup_lo | at most 5 mV | 0.0006 | 0.0003 | 0.0002 | met |
| settle_range_to_hi | at most 5 mV | 0.00011 | 0.00007 | 0.00009 | met |
| settle_range_to_lo | at most 5 mV | 0.0006 | 0.0012 | 0.0001 | met |
| range_overload_to_lo (own row), shunt 1 and 10 GOhm | at most 5 mV | 0.0021 | 0.0063 | 0.0013 | met |
| recover_hi (own row), 100 pA for 100 ms, 20 ms after, 12 cases | at most 5 mV | 0.0006 | 0.0005 | 0.0009 | met |
| recover_lo (own row), 1 nA for 100 ms, 20 ms after, 12 cases | at most 5 mV | 0.0006 | 0.0007 | 0.0008 | met |
| linearity_hi (own row), largest loss at +-100 mV against +-10 mV | at most 10 % | 2.49 % | 6.69 % | 3.22 % | met |
| linearity_lo (own row) | at most 10 % | 2.46 % | 6.62 % | 3.01 % | met |
| compression_hi_stretch, signed | at most 10 % | 0.09 % | -2.36 % | 1.27 % | met (stretch) |
| compression_lo_stretch, signed | at most 10 % | 0.07 % | -2.34 % | 1.07 % | met (stretch) |
| idd | at most 65 uA | 21.6 uA | | | met |
| model_hi, \|Zt model / Zt transistors - 1\| at 100 Hz | at most 5 % | 0.03 % | 0.01 % | 0.50 % | met |
| model_lo | at most 5 % | 0.02 % | 0.02 % | 0.02 % | met |
| logic_bench, failures of chanctl's bench | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| flow_route, route violations | 0 | 0 | | | met |
| flow_setup, worst of the slow and fast corners, 5 % derate | at least 0 ns | 18,309 ns | | | met |
| flow_hold | at least 0 ns | 0.211 ns | | | met |

The mismatch rows run the ac bench on 40 fixed-seed samples at ss_cold and ff_hot, the slow and fast ends of the bandwidth, with the typical codes held. The supply rows put an ac source in series with VDD and refer COL to the detector current through the same deck's own transimpedance. The logic and flow rows run once, at no process corner of the channel: the logic bench runs chanctl's RTL against the model and in Icarus, and the flow times chanctl at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners of sky130hd. The same run's model bench also plays the two-second chopped-lamp record on the model.

Faults: the swapped OTA input pair is caught by zt_held_hi, the bias trim stack one unit short (which moves the model's fitted transimpedance with the channel's) by chop_typical_hi at 0.879, the dropped overlap of chanctl by logic_bench with 309 failures, and the misplaced trim DAC leg of the layout by LVS (same run). The CI run took 18.1 minutes on 8 cores, of which the channel's rows took 952 s.

A negative compression is an expansion; the linearity rows take the larger loss of the two swings, so neither sign can hide. The settling and recovery errors are against the operating point of the same channel held in the destination state, so a railed output cannot read as settled.

![feedback core layout](doc/fbcore_layout.png)

The feedback core is 224.3 x 229.4 um, 51,459 um2 (figure fbcore.area_um2 of `signoff run signoff/fbcore.toml` in the same CI run, drawn layout). Each network is a bank of six columns in chain order from OUT (left) to the range switch, with the lo bank on top and the hi bank at the right, and shields only at the ends of each bank. Each element's well track runs between two tracks of its own gate net, which its follower drives, so the well's wiring barely loads the chain. The trim DAC's unit array is at the bottom left and the replica beside it.

![transimpedance](doc/zt_tt.png)

![chopped detector current](doc/chop_tt.png)

The two plots come from the tt runs of the ac and chop benches that `make datasheet` made on the design of commit 6326a37 (nominal die, extracted core). `make datasheet` makes these runs and draws every curve of the datasheet (doc/datasheet.md), and `make record` alone the two that come from the model: the two-second chopped-lamp record and the transimpedance against temperature. Both need matplotlib, which CI does not install.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| VCM (from the bench) | 0.80 V |
| IREF (into the pin) | 1 uA at 27 C, proportional to absolute temperature |
| CLK | 32.768 kHz, needed only through reset and the settle state and around a range change |
| detector | 20 pF with a shunt of at least 1 GOhm |
| COL load | 2 pF |
| trim | at typical and 27 C, one 5-bit code a range |
| lamp overload | ten times full scale for 100 ms is recovered within 20 ms, no range change needed |

VCM and the boost factor come from the device table in doc/notes/device-table.md.

## Use

Two commands do everything on a fresh machine:

```
make tt      # the whole channel at tt: draws and extracts the core, runs every bench once and prints its figures
make check   # builds, runs the tests, runs signoff on every configuration, prints signoff/pending
```

`.ci/run` installs what they need and calls `make check`. `make record` runs the two-second chopped-lamp record on the Verilog-A model (model/aegpyrochannel.va, built by `make model`), and `make flow` takes chanctl through the OpenROAD flow alone. The longer runs outside CI are `make review` (doc/design_review.rst): the design review runs, each block's bench at the corner crossings (`make review-crossings`), the model against the transistors over temperature and two detector shunts (`make review-model-temperature`), and the mismatch runs of the recovery (`make review-recover CASE="shunt=10g,sign=1,after=1"`) and of the dc swing and output offset (`make review-swing`) at ss_cold.

## Sign-off

The project needs the `signoff` command of this machine. Its last line alone decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make check` prints. There are two configurations. signoff/aegpyrochannel.toml (kind models) judges the specification's rows on the whole channel, with the feedback core simulated from its extraction, and includes signoff/aegpyrochannel.limits.toml, an unchanged copy of the locked limits. signoff/fbcore.toml (kind analog) holds the drawn core to zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and its own row from the extracted netlist at every corner.

## Files

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a file |
| layout/ | fbcore.tcl, the Magic script that draws the feedback core from the kit's device generators |
| rtl/ | chanctl.sv and its co-simulation wrapper |
| model/ | aegpyrochannel.va, the Verilog-A model of the channel (OpenVAF, loaded by ngspice as OSDI) |
| flow/ | chanctl's OpenROAD flow on sky130hd: configuration, constraints and the script that times it |
| benches/ | ngspice testbenches, the detector fixture, the typical trim codes, the model's decks and tt card, chanctl's Icarus testbenches, review decks |
| aegpyro/ | measurement, trim search, the model's fit, the logic bench's checker, the flow's report reader, the extraction's merge, the review runner (Python, numpy and scipy); the plots (matplotlib, not needed by CI) |
| signoff/ | configurations, locked limits, pending list |
| tests/ | pytest cases, their inputs in tests/cases, the planted faults |
| doc/ | datasheet, design review, design notes, committed review results, plots |
