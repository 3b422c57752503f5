Design review
=============

The plan was reviewed before design work, the first cut was reviewed once it stood, and each
later change of the architecture (the overload clamp) was reviewed before it was built into
the core. Each finding below gives the failing case, its severity, the fix that was built and
the run that covers it, with that run's result. Runs named ``make review-...`` are outside CI
and their results are committed under ``doc/review``. The feedback core is drawn, and every
figure that involves it comes from its extraction (Magic, capacitance only, parallel units
merged for simulation) with the other blocks as schematics, unless the row says schematic.
Figures marked CI come from ``signoff run signoff/aegpyrochannel.toml`` in ``.ci/run``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - VDD ramps with VCM present. The hi chain alone, at its 20.7 pA saturation current,
       needs 45 ms or more to clear the charge that the power-up leaves on IN.
     - breaks settle_powerup_hi
     - NMOS-only range switches at IN. chanctl holds a settle state (lo network, boost x4)
       from reset until 256 clocks after release. RST_N is released after VDD settles.
     - powerup bench in CI; ``make review-r1`` (tt, ss_cold, ff_hot; VCM present, VCM
       ramping, IN 50 mV above and below VCM)
     - Met on the extracted core (doc/review/powerup.txt). In all twelve cases the output error at 20 ms is under 0.0004 mV, and IN comes within 1 mV of its operating point 0.078 to 0.114 ms after the supply ramp, because the clamp pulls IN towards OUT while VDD is low and the loop takes over as it rises. The offsets apply to the first power-up only.
   * - R2
     - The follower current had no design value, so a mirror that cancelled it at the
       replica node starved the replica or latched it.
     - breaks zt_held at sf and fs
     - The replica drain takes Idac alone. A servo sets the common follower sink line VF
       through one inverting stage, and the replica follower uses the same sink as every
       element follower. The servo is Miller-compensated across that stage.
     - replica bench (pm_replica) in CI; ``make review-r2`` (.op at seven corners, replica
       sink skewed by 2 % each way, schematic core because the skew alters a device by name)
     - Met. The replica carries Idac to within 0.01 % at all seven corners, and a 2 % skew of
       its sink moves the element currents by 1.5 %. pm_replica 86.5 to 89.2 deg over the CI
       corners and the crossings.
   * - R3
     - A minimum-length series switch on each DAC leg leaked more than an LSB at 70 C.
     - breaks zt_trimmed at 70 C
     - Every leg a repeat of one 0.42/16 unit with its gate on the line, each binary leg
       steered to Idac or parked on vdd by a pair of 0.42/2 switches, so an unselected leg
       never turns off. Boost adds current to the mirror line instead of a leg on Idac.
     - ``make review-r3`` (.dc over 32 codes at 0, 27 and 70 C, ff_hot and ss_cold,
       schematic DAC)
     - Met at the third attempt: 0.04 % worst (70 C), against 0.5 %. The first two attempts,
       legs switched at their gates, gave 2.2 % and 1.7 % (doc/notes/trimdac-leakage.md).
   * - R4
     - The trim span was off centre and the mismatch larger than budgeted.
     - breaks zt_trimmed_hi
     - The replica has 30 units for six elements a network. The replica follower and sink
       are eight units each, because their mismatch moves every element at once. Base of 24
       LSB, so the step is at most 4 %.
     - trim bench, 40 samples, in CI (``make review-r4`` records the same run)
     - Met on the extracted core (trim bench, 40 samples, CI run of commit fb457a9). The codes span 4 to 20 (hi) and 6 to 19 (lo), none at the end of the span. The error before trim at code 16 spans -30.6 % to +10.5 % (hi, sigma 9.8 %) and -25.5 % to +7.8 % (lo, sigma 8.6 %). After trim the worst error at 0, 27 and 70 C is 3.42 % (hi) and 2.55 % (lo). The nominal die trims to codes 13 and 13 (doc/notes/trim-centre.md). doc/review/trim.txt holds the same run on the earlier core of commit 1515b1d; ``make review-r4`` was not rerun on this core.
   * - R5
     - The hi bandwidth was budgeted as a single pole and without the chain's parasitics.
     - breaks bw_hi at ff_hot
     - Four MIM units across each element, sized on the extracted core so that the hi range
       neither peaks nor falls below 500 Hz at ss_cold; each network drawn in chain order with
       shields; bandwidth taken from the full response.
     - ``make review-r5`` (effective Cf and R of each network); ac and loop in CI at every
       corner
     - Met. On the redrawn core of B1 the effective Cf is 11.6 to 17.5 fF (hi) and 110 to 148 fF (lo) over tt, ss_cold and ff_hot (``make review-r5``, extracted core); at the crossings bw_hi spans 819 to 1586 Hz and bw_lo 907 to 1315 Hz, and pm_hi and pm_lo 85.8 to 90.5 deg (``make review-crossings``). Before B1 the effective Cf was 21.3 to 31.2 fF (hi), and bw_hi at ss_cold 525 Hz.
   * - R6
     - A free-running clock in the long transients would overrun the CI budget.
     - breaks the 30-minute aim
     - The clock runs in counted bursts only where chanctl acts.
     - ``make review-r6`` (chop at tt with the clock held and free)
     - Met at commit 531d423 (four elements, schematic): with the clock held, chop at tt took
       30,770 time points; with the clock free it had not finished when the bench's 20-minute
       limit stopped it. Not rerun since.
   * - R7
     - The OTA 1/f budget assumed a slope of 1.
     - thin margin on noise_hi
     - Large lvt input devices (750 um2 each), source-degenerated NMOS loads with gm near
       0.16 of the input gm.
     - noise bench in CI; ``make review-r7`` (each device's 1/f at the output, tt and
       ff_hot)
     - Met. Of the 163 fA (tt) and 170 fA (ff_hot) of the review deck, with the OTA's lvt loads of B5, the two OTA input devices give 36 to 40 fA of 1/f each, the OTA's bias sink and the bias reference diode about 20 fA each through the tail current, the loads 15 to 17 fA and every other device under 12 fA; the rest is the detector shunt (``make review-r7``, doc/review/flicker.txt).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - C1
     - A hi range railed by a 100 pA lamp is changed to lo. With boost off the lo chain
       cannot clear the 0.3 V left on IN within 20 ms.
     - breaks settle_range_to_lo in use
     - chanctl holds boost for 512 clocks after the lo switch closes on a change to lo. The
       overload clamp now also keeps IN at VCM while hi is railed.
     - overload bench in CI, row range_overload_to_lo, shunt 1 and 10 GOhm
     - Met at every corner on the extracted core: range_overload_to_lo at most 0.012 mV (ss_cold, 10 GOhm), CI run of commit fb457a9.
   * - C2
     - A power-up or range bench that takes its final value from the end of its own record
       reads 0 mV when the output is stuck at a rail.
     - hides a failure of settle_powerup and settle_range
     - The final value comes from a copy of the channel held in the same range, code and
       inputs by static controls, read at its operating point. Under mismatch a held copy is
       another die, so the recover bench also prints the error against the same record just
       before the pulse, reached with the lamp ramped from zero, and the mismatch runs use
       that figure.
     - powerup, range, overload and recover benches in CI; the measurement is tested with a
       railed record in the pytest cases
     - Met: every settle figure is under 0.01 mV against its held copy at every corner (CI).
   * - C3
     - Trim and model rows judged before the core is extracted would look met on a
       schematic that the layout can still move.
     - would sign off zt_trimmed and the model rows early
     - The core is drawn, and the channel's configuration simulates its extraction in every
       bench, the trim bench included.
     - trim bench in CI
     - Met for zt_trimmed_hi and zt_trimmed_lo (R4). The model is not built yet and its rows
       stand in signoff/pending.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - F1
     - Hi range, 100 pA for 100 ms, then 5 pA or nothing. With a 10 GOhm shunt COL was 558
       to 604 mV from its final value 100 ms after the pulse, and the lo range stayed railed
       with 400 pA, then 100 pA, at tt and ss_cold.
     - major
     - A clamp of two long nfets between OUT and IN (doc/notes/overload-clamp.md) keeps the
       loop closed through an overload, so IN holds VCM and OUT returns at the loop's own
       speed. Six elements a network give the chain the saturation current that the
       recovery needs on a weak die (K1).
     - recover bench in CI, rows recover_hi and recover_lo (both signs, shunts 1, 10 and
       100 GOhm, lamp after the pulse at zero or in range, every corner); ``make
       review-recover`` (40 samples at ss_cold); the lo case of 400 pA then 100 pA with
       10 GOhm at ss_cold
     - Met at every corner on the extracted core: recover_hi at most 0.0008 mV and recover_lo at most 0.0009 mV over the 36 cases at tt, ss_cold and ff_hot (CI run of commit fb457a9). Over 40 samples at ss_cold, 10 GOhm, positive pulse, in-range lamp after it (``make review-recover``, doc/review/recover.txt), every sample is within 0.47 mV (hi) and 0.0046 mV (lo) of its value before the pulse. In the same run on the earlier core of commit 1515b1d one sample, a die whose lo chain was about 37 % slow at the untrimmed typical code, was still 55.5 mV off after 20 ms and reached 5 mV after about 27 ms; at the lo code that trims it (27) it was within 0.0018 mV (doc/notes/recovery-slow-die.md). That miss stays listed: the recover rows run every die at the typical codes, and no run shows that such a die, untrimmed, now recovers in time. The lo case of 400 pA then 100 pA with 10 GOhm at ss_cold is 0.00056 mV from its held copy 20 ms after the pulse (``signoff sim signoff/aegpyrochannel.toml recover --corner ss_cold --at pulse=40p --at shunt=10g --at after=1 --at sign=1``, extracted core), so lo-overload-latch has left signoff/pending.
   * - F2
     - The hi range left 10 % of its slope at -0.14 V of OUT at ss_cold, and the signed
       compression figure passed an expansion of any size.
     - minor
     - Two-sided rows linearity_hi and linearity_lo (largest of the losses at +100 mV and
       -100 mV from settled plateaus). Six elements a network halve the voltage across each.
     - lin bench in CI; ``make review-swing`` (dc swing, 40 samples at ss_cold)
     - Met at every corner on the extracted core (CI run of commit fb457a9): linearity_hi 2.53 / 7.19 / 3.27 % and linearity_lo 2.47 / 6.69 / 3.01 % at tt / ss_cold / ff_hot; the stretch rows compression_hi and compression_lo lie between -2.6 % and +1.3 %. Over 40 samples at ss_cold (``make review-swing``, doc/review/swing.txt, run on the earlier core of commit 1515b1d, typical hi code 15; the dc sweep does not see the capacitors that moved since, and was not rerun): OUT offset -11.3 to +8.9 mV (hi) and -1.8 to +1.5 mV (lo); the slope anywhere within +-100 mV of OUT stays within 18.1 % (hi) and 14.1 % (lo) of its value at the operating point; one sample lost the lo loop going down at 3.59 nA, 36 times the lo full scale.
   * - F3
     - The overload bench's operating point converged only through ngspice's transient
       fallback.
     - minor
     - The operating point holds IN and OUT at VCM (.ic); chanctl's outputs are all low
       there, so no range closes the loop, and the reset closes it from t = 0.
     - overload bench in CI
     - Met: no fallback at any corner or shunt; the figures did not move.
   * - W1
     - A recovery case with the lamp at zero afterwards lets IN discharge, so the railed state
       that holds itself with an in-range lamp would go untested.
     - would hide F1
     - The lamp after the pulse is an axis of the recover rows: zero, or 5 pA (hi) and 100 pA
       (lo) of the pulse's sign.
     - recover rows in CI
     - See F1.
   * - W2
     - Once the core is drawn, a fault patch on ip/replica.sp changes nothing that is
       simulated.
     - the fault check would fail
     - The circuit faults are a swapped OTA input pair (tests/faults/ota_input_pair_swapped.patch,
       caught by zt_held_hi) and a bias trim stack one unit short
       (tests/faults/ibias_trim_stack_short.patch, caught by chop_typical_hi), which the model's
       fit follows. The layout fault puts a DAC leg on the wrong line
       (tests/faults/fbcore_leg4_on_leg3.patch, caught by LVS in signoff/fbcore.toml).
     - faults check of both configurations in CI
     - Met: all three are caught in the CI run of commit 6326a37. The swapped pair puts zt_held_hi at 1.3e-8 to 5.8e-8 of 10 GOhm; the short stack gives chop_typical_hi 0.879 at tt, and on a patched copy it moves the model's Zt at 100 Hz from 0.998 to 0.888 of nominal, still within 0.03 % of the transistors (model bench, ``signoff sim`` at tt); the misplaced leg fails LVS (55 nfet_01v8 in the layout against 56 in the schematic). The logic fault, the overlap dropped from a change to hi, gives 309 failures of logic_bench in the same run.
   * - W3
     - The well junctions are no kit devices, so LVS refuses them in a drawn cell, and Magic
       extracts no junction current.
     - LVS would fail
     - Every floating well is a port of fbcore, and fbcore_wells adds the junctions one level
       up. Magic extracts the wells' capacitance, so those diodes carry current only.
     - LVS of signoff/fbcore.toml in CI
     - Met: LVS matches.
   * - W4
     - VF and VFS joined inside fbcore would leave the servo loop closed on the extracted core.
     - pm_replica judged on the schematic
     - VF and VFS are separate ports, joined in ip/channel.sp.
     - replica bench in CI
     - Met on the extracted core (R2).
   * - W5
     - A model without the column buffer misses the transistors by about 19 %.
     - would break model_hi and model_lo
     - The buffer goes into the model and its fitted block simulations.
     - model bench in CI
     - Met: the model's column buffer is fitted from the buffer's own run into 2 pF (gain 0.844
       at tt), and the model matches the channel at 100 Hz within 0.03 % (hi) and 0.02 % (lo)
       at tt, 0.50 % at most over the corners (CI run of commit 6326a37).

Review of the overload clamp
----------------------------

The clamp plan was reviewed before it went into the core's layout, by a reviewer who had only
the specification, the plan and the change.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - K1
     - Lo range, 1 nA then 100 pA at ss_cold. Four elements saturate at 123 pA, so the 23 pA
       left to discharge the elements takes 20 ms with one half 10 % weak, and a half 19 %
       weak never recovers.
     - likely breaks recover_lo over mismatch
     - Six elements a network (doc/notes/six-elements.md): the chain saturates at 1.5 times
       the current for the same resistance.
     - recover rows in CI; ``make review-recover``
     - See F1.
   * - K2
     - The clamp's extremes lie at other corners than its table gave, and its conduction at
       1 nA needs OUT at VCM + 0.63 V at ss_cold.
     - thin margin
     - No change. The clamp's leakage and conduction are run at every crossing.
     - ``make review-crossings`` (clamp_iv)
     - Met with thin margin on the upward side. The leakage at 100 mV is at most 39 fA (ff at 70 C, against 50 fA, 0.5 % of the hi full scale). At ss_cold the up device carries 1 nA at VCM + 0.63 V, that is OUT = 1.43 V, where the OTA's gain has fallen 10 dB (swing_top_v 1.432 V); the recover rows with an upward pulse are met there all the same.
   * - K3
     - While the clamp carries a hi-range overload, the loop has little phase margin, least
       with current into IN, falling as that current grows; OUT rings.
     - cosmetic
     - No change: no reading is valid during an overload; the recover rows judge what follows.
     - recover rows in CI
     - See F1.
   * - K4
     - The up device's gate capacitance between OUT and IN moves with millivolts of offset
       and can move the hi bandwidth by -14 % to +4 %.
     - cosmetic
     - No change: the bandwidth rows are judged with the clamp in place.
     - ac bench in CI and at every crossing
     - Met (R5).

Review of the built specification
---------------------------------

The built channel (feedback core drawn, model, logic and flow) was reviewed with held-out runs
that no row makes: lamps of 2 and 30 times full scale and a ramped lamp, five more crossings,
two fresh 40-sample trim draws, the model at 0 and 70 C at three codes, chanctl's reset at any
clock phase and fast range toggling, and the flow at 1 MHz. Those held. The findings below did
not, and V1 to V5 are faults in the plan of the work that followed. Figures marked CI come from
the CI run of commit 6326a37.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - B1
     - The ac bench at ss_cold over 40 samples of fresh seeds, typical codes held: bw_hi 394
       to 652 Hz, up to 20 of 40 below 500 Hz. Bandwidth times Zt was nearly constant, so the
       nominal die sat 5 % above the floor and every high-Zt die was slower.
     - major
     - The shunt on the chain was taken off before the MIM units shrank: each well track runs
       between two tracks of its own gate net, a guard that the follower drives at 0.985 of
       the well's swing, and the vss shields between bank columns are gone. The units went
       from 5 x 5 to 3.6 x 3.6 um (hi) and from 12 x 12.5 to 10.5 x 10.5 um (lo). The
       shunt-to-bridge ratio of the hi chain fell from 0.65 to 0.55 and its effective Cf from
       26.0 to 14.4 fF at tt (doc/notes/hi-peaking.md).
     - own rows bw_hi_mismatch, bw_lo_mismatch, zt_flat_hi and zt_flat_lo (ac bench, 40
       samples at ss_cold and ff_hot) in CI; ``make review-r5``; ``make review-crossings``
     - Met (CI): bw_hi 683 to 1128 Hz at ss_cold and 1057 to 1864 Hz at ff_hot over the 40
       samples, bw_lo 727 to 1099 and 1095 to 1579 Hz; flat_hi 0.996 to 1.006 and flat_lo
       1.002 to 1.010 over both corners. A fresh draw at ss_cold (seed 7) gives at least
       725 Hz (hi) and 744 Hz (lo) (``signoff sim ... ac --corner ss_cold --samples 40 --seed
       7``). The hi response peaks 0.6 % at tt and 2.8 % at ff_hot, above the trim frequency.
       Effective Cf 11.6 to 17.5 fF (hi) and 110 to 148 fF (lo) over the three corners
       (doc/review/fbnet_cf.txt).
   * - B2
     - With the tt card the model read 5.1 to 5.5 % below the transistors at 1 kHz and 70 C
       in hi, while it held within 0.55 % at 100 Hz.
     - minor
     - The cause was no temperature effect of the circuit. The kit's transistors split their
       channel charge 40/60, so every element half and both clamp devices, which sit at zero
       drain-source voltage, step in capacitance when the channel's out - in offset changes
       sign, and that sign moves with temperature as the leakage at IN overtakes the OTA's
       offset through the detector shunt. The model's network and clamp capacitances are
       charges whose derivative steps with the sign of the device's own voltage, fitted from
       blocks held 3 mV either side of IN, with a linear drift from a second temperature, and
       the model carries the leakage at IN and the offset's drift
       (doc/notes/model-temperature.md).
     - ``make review-model-temperature`` (doc/review/model_temperature.txt: 0, 27, 50, 60
       and 70 C, 100 Hz and 1 kHz, both ranges, codes 5, 13 and 28, shunts 1 and 10 GOhm);
       model rows in CI
     - 119 of 120 points within the 2 % aim. The miss stays listed: -2.25 % at 60 C, 1 kHz,
       lo, code 5, 1 GOhm, where the lo range's sign change now lies. With the step in
       temperature that the first fix used, 10 of the 60 points at 10 GOhm missed, up to
       -7.55 %. Model rows 0.03 % (hi) and 0.02 % (lo) at tt (CI).
   * - B3
     - The lo range's noise was nowhere printed.
     - minor
     - The noise bench runs both ranges and prints in_lo_rms_fa, which no row reads.
     - noise bench in CI
     - Printed (CI): 189.7 fA rms at tt, 1 Hz to 1 kHz.
   * - B4
     - TRIM_HI and TRIM_LO reach the DAC unregistered, so bits changed with skew pass
       intermediate codes.
     - note
     - The datasheet's pin table says so, and asks for static levels.
     - doc/datasheet.md
     - Written down.
   * - B5
     - An ac source on VDD referred to the input gave 705 fA per mV at 100 Hz in hi at tt,
       about 1.1 pF from VDD to IN, through the OTA input pair's gate capacitance to its
       well on VDD.
     - major
     - The pair's well goes to its tail. The mirror and load are nfet_01v8_lvt with 60 kOhm
       degeneration and a 23 kOhm drain-balance resistor, so the input drains keep their
       saturation at fs and ff_hot without the body effect (doc/notes/ota-supply-path.md).
     - own rows psrr_hi and psrr_lo (psrr bench, 5 Hz and 100 Hz, every corner) in CI;
       ``make review-crossings`` (OTA open loop)
     - Met (CI): psrr_hi 9.0 to 12.2 fA/mV (limit 20) and psrr_lo 32.3 to 33.1 fA/mV (limit
       200) over the corners, against 650 to 771 fA/mV before. The largest remaining paths are
       the OTA's tail current at 100 Hz (5.6 fA/mV) and the column buffer's 32 mV at COL per
       V of VDD at 5 Hz. At the crossings the OTA's gain is 82.6 to 84.1 dB, and its
       smallest input-drain VSD 0.316 V (ff 70 C, passives high).
   * - V1
     - Parking a row in pending after three attempts would let a locked row met today be
       given up with a green CI.
     - process
     - A row once met stays met; only rows that a piece of work adds may stand in pending.
     - CI
     - Every row met before is met (CI); signoff/pending is empty.
   * - V2
     - A fault drawn in a layout script alone fails LVS, and a schematic patch alone no
       longer reaches an extracted block.
     - would lose the faults once more blocks are drawn
     - Each circuit fault of a drawn block patches its schematic and its layout script alike;
       a drawing-only slip is a block's own LVS fault.
     - faults check in CI
     - The circuit faults are still in blocks that stay schematic (OTA, bias), so they apply
       as before; the rule applies once those blocks are drawn.
   * - V3
     - Shrinking the hi MIM units alone raises the shunt-to-bridge ratio that made the hi
       range peak, and only chop_typical_hi at tt would see it.
     - would hide peaking
     - The shunt came down with the bridge (B1), and the zt_flat rows judge every sample at
       ss_cold and ff_hot.
     - zt_flat_hi and zt_flat_lo in CI
     - See B1.
   * - V4
     - The typical codes and the model's tt card are committed files whose generators CI does
       not run, so after a change to the core the rows would be judged at stale codes.
     - would judge rows at the wrong code
     - Both were rewritten on the merged design before the rows were judged.
     - ``python3 -m aegpyro.trimbench --typical``; ``python3 -m aegpyro.modelbench --card``
     - The typical codes stay 13 and 13 on the redrawn core with the new OTA, so
       benches/typical_codes.sp is unchanged; the card was rewritten.
   * - V5
     - Block limits taken from the first-cut budgets fail the unchanged design, and limits
       taken from the schematic's own figure test nothing.
     - would make the blocks' own rows meaningless
     - Each block's limit is set from the channel need that it serves, once the block is drawn.
     - the blocks' own configurations
     - Open: the OTA, bias, column buffer and clamp are not drawn yet.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - L1
     - The first drawing of the six-element core ran OUT beside far chain nodes. The hi
       network's effective Cf was 42.9 fF instead of about 15 fF, and bw_hi fell to 293 Hz.
     - breaks bw_hi
     - Each network is drawn as a bank in chain order with vss shields between its columns;
       OUT reaches only the first element (doc/notes/out-coupling.md). The banks keep their
       chain order rather than an interleaved common-centroid array, because a series ladder
       averages a linear gradient out to first order, and dummy units close every bank. The shields between the columns later went, because they loaded every joint (B1), and only the end shields of each bank remain.
     - ``make review-r5``; ac in CI
     - See R5.
   * - L2
     - Magic's extraction, one device a drawn unit, ran five times slower than the schematic.
     - breaks the 30-minute aim
     - The extraction's parallel units are merged for simulation (doc/notes/extraction-speed.md),
       and the trim search measures only the codes that its bisection asks for.
     - every bench in CI
     - Met: ac and noise agree with the unmerged extraction to five digits at tt.
   * - L3
     - With two MIM units across each half, the bottom plates put 25 fF to the substrate on
       every hi joint. The extracted hi transimpedance at tt was 0.944 at 5 Hz, 0.989 at
       100 Hz and 1.11 at 500 Hz, so the chop gain at the typical code was 0.937.
     - breaks chop_typical_hi
     - The four units of an element span the whole element, a quarter of the area for the
       same capacitance (doc/notes/hi-peaking.md); typical codes 13 and 13.
     - ac and chop benches in CI
     - Met on the extracted core (CI run of commit fb457a9): chop_typical_hi 0.987 and chop_typical_lo 0.987 at tt; chop_hi and chop_lo 0.946 to 1.036 over the corners. The hi transimpedance peaked 2.1 % at 200 Hz at tt, 4.9 % at ff_hot and 0.7 % at ss_cold (ac bench). On the redrawn core of B1 it peaks 0.6 % at tt and 2.8 % at ff_hot, and chop_typical_hi and chop_typical_lo are 0.986 and 0.987 (CI).
   * - L4
     - With the shields taken from between the bank columns, the far row of dummy MIM units
       floated, and the network alone read 467 GOhm (hi) and 6.7 GOhm (lo) at 1 Hz.
     - breaks every hi row
     - The far row reaches vss through a metal4 rail between the two end shields
       (doc/notes/bank-dummy-rail.md).
     - LVS of signoff/fbcore.toml; ac in CI
     - Met: the chains read 12.0 and 1.2 GOhm again, and LVS matches.
   * - L5
     - The kit's 40/60 charge partition steps the capacitance of the clamp's up device and of
       the element halves with the sign of out - in. On the earlier core at ss 70 C, 0.25 mV
       of input offset moved bw_hi between 551 and 505 Hz.
     - thin margin
     - No circuit change: the redrawn core leaves bw_hi far above 500 Hz, and the bandwidth
       rows over mismatch take both signs as the samples give them. The model follows the
       step (B2).
     - bw_hi_mismatch in CI; ``make review-crossings``
     - Met: bw_hi at least 683 Hz over 40 samples at ss_cold (CI) and 819 Hz at the
       crossings (ss 70 C).
   * - X1
     - Each block's shortest bench at the crossings of supply, temperature, process and
       passives (ss 0 C 1.62 V, ff 70 C 1.62 V, ss 70 C, ff 0 C 1.98 V, sf, fs, and both
       passive corners against the transistors).
     - (corner closure)
     - None needed.
     - ``make review-crossings``
     - Met on the extracted core (``make review-crossings``, doc/review/crossings.txt, rerun on the redrawn core with the OTA's input pair on its tail): every bound of every block is met at every crossing, and no run failed. Zt at 100 Hz at the typical codes 0.955 to 1.045 (hi) and 0.956 to 1.042 (lo), bw_hi 819 to 1586 Hz (least at ss 70 C), bw_lo 907 to 1315 Hz, flat_hi 0.996 to 1.001 and flat_lo 1.003 to 1.006, pm_hi and pm_lo 85.8 to 90.5 deg, pm_replica 86.7 to 89.4 deg, trim DAC deviation 0.04 % at most, clamp leakage 39 fA at most. The OTA alone, loaded by the core and the buffer and closed at unity gain, has 7.5 to 97.4 deg of margin, least at ff 70 C with the passives high; it is never used so, because the channel's feedback fraction is at most Cf / Ctot, and the loop bench shows 85.8 deg or more at every crossing.
