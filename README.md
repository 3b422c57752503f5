# aegpyrochannel

aegpyrochannel is a two-range pyroelectric readout channel on SKY130 for an industrial NDIR gas monitor. It is a resistive-feedback transimpedance amplifier whose 10 GOhm (hi) or 1 GOhm (lo) feedback is a chain of six sub-threshold PMOS pseudo-resistors. A replica of the chain's unit, run at a trimmed current, sets every element's gate, so the feedback resistance tracks process and temperature and is trimmed to within 10 % of nominal. A clamp between OUT and IN keeps the loop closed through a lamp overload. The feedback core is drawn in Magic, and the channel is simulated with its extraction.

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

RESULTS_INTRO

RESULTS_TABLE

A negative compression is an expansion; the linearity rows take the larger loss of the two swings, so neither sign can hide. The settling and recovery errors are against the operating point of the same channel held in the destination state, so a railed output cannot read as settled.

![feedback core layout](doc/fbcore_layout.png)

The feedback core is 225.0 x 239.3 um, 53,859 um2 (figure fbcore.area_um2 of `signoff run signoff/fbcore.toml`, drawn layout). Each network is a bank of six columns in chain order from OUT (left) to the range switch, with the lo bank on top and the hi bank at the right. The trim DAC's unit array is at the bottom left and the replica beside it.

![transimpedance](doc/zt_tt.png)

![chopped detector current](doc/chop_tt.png)

The two plots come from the tt runs of the ac and chop benches, with the extracted core (`signoff sim signoff/aegpyrochannel.toml ac chop --corner tt`, then `python3 -m aegpyro.plots`).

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

`.ci/run` installs what they need and calls `make check`. The longer runs outside CI are `make review` (doc/design_review.rst): the design review runs, each block's bench at the corner crossings (`make review-crossings`), and the mismatch runs of the recovery (`make review-recover CASE="shunt=10g,sign=1,after=1"`) and of the dc swing and output offset (`make review-swing`) at ss_cold.

## Sign-off

The project needs the `signoff` command of this machine. Its last line alone decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make check` prints. There are two configurations. signoff/aegpyrochannel.toml (kind models) judges the specification's rows on the whole channel, with the feedback core simulated from its extraction, and includes signoff/aegpyrochannel.limits.toml, an unchanged copy of the locked limits. signoff/fbcore.toml (kind analog) holds the drawn core to zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and its own row from the extracted netlist at every corner.

## Files

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a file |
| layout/ | fbcore.tcl, the Magic script that draws the feedback core from the kit's device generators |
| rtl/ | chanctl.sv and its co-simulation wrapper |
| benches/ | ngspice testbenches, the detector fixture, the typical trim codes, review decks |
| aegpyro/ | measurement, trim search, the extraction's merge, the review runner (Python, numpy and scipy) |
| signoff/ | configurations, locked limits, pending list |
| tests/ | pytest cases, their inputs in tests/cases, the planted faults |
| doc/ | design review, design notes, committed review results, plots |
