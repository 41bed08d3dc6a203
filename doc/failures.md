# Design failures

Each note gives what failed, why, and what changed. Runs are `signoff sim signoff/maastim.toml BENCH --corner CORNER` on the schematic unless said otherwise.

## vbn charged far above the gate rating with a supply absent

The startup bench, run at tt with the bypass device removed from dac_cascode, showed vbn at 600 V while the electrode current stayed under 1 uA, so the startup row alone passed. With vdd absent the reference leg's replica switch is off, and with either supply absent vcn is missing, so iref had no DC path and the bench source (12.5 uA with 100 Mohm beside it) charged every unit gate.

Fix: a diode-connected nfet_01v8 from vbn to dref (XBP in dac_cascode) carries iref whenever the leg is open. The same bench then gives vbn at most 1.05 V in both supply orders. In operation vbn - dref is about 0.25 V, and whatever the device carries still flows through the reference units, so full scale does not move. The startup_vbn row now guards it.

## First phase edge late after a code change made with start

With the sequencer built for a one-cycle lead-in, the code_step bench (code 0 to 255 at the start edge) gave 0.38 us of settling at the cathodic edge at tt, because switching the groups on pulls charge out of vbn. Other edges settled in under 0.04 us.

Fix: the sequencer waits three cycles after accepting start (LEAD_CYCLES = 3). The same bench then gives 0.037 us.

## DNL bench too slow for CI as a sweep of every code

One sample of the first dnl deck (256 operating points in each phase, fresh each time) took over three minutes, and a DC sweep of a code source took the same (3 min 18 s at tt), which makes 90 samples about five CPU hours.

The next version measured code 0 and the eight single-bit codes and superposed them. That failed in the anodic phase: in the first whole CI run, ss_cold sample 6 gave 0.74 LSB anodic against 0.12 LSB cathodic. The anodic mirror's gain error depends on the current (2.5 % at one unit, 1.2 % at group 7 in that sample), so single-bit codes measured alone do not add up to the codes between them.

Fix: the dnl bench now measures code 0, code 255 and both sides of every carry (16 codes a phase, about 9 s a run). Each step's DNL is taken from the pair that crosses the same carry, at the real operating point, so the mirror's slow gain drift enters only as a change of slope. The same sample now gives 0.117 and 0.118 LSB. The dnl_full bench sweeps every code at typical and finds the carry-code DNL within 0.004 LSB of every step's own. INL still comes from the single-bit codes by superposition, which read 0.10 LSB high in the anodic phase at typical (the earlier version of dnl_full, which printed that gap).

## Transient benches held to a 5 ns maximum step

charge_balance with `tran 5n` took 98 s a run; with `tran 200n` it took 6 s and gave the same imbalance (0.2432 % against 0.2433 % at tt, no mismatch). ngspice takes the step argument as the maximum step, while the source edges set their own breakpoints. The long benches now use 100 to 200 ns, and settling uses 10 ns (its edge times moved by under 4 ns from a 2 ns run).

## ngspice control-language traps met in the benches

`$&vdd` in a `.control` block reads the node vector vdd, which exists only after an analysis, so it failed before the first one; the benches take parameters through `.csparam`. A `>` inside `let` is read as an output redirection, so comparisons use `gt` and `lt`.

## Return switch ten times too resistive

The first return switch (nfet_g5v0d10v5, W/L 0.5/6) measured 116 kohm at tt with the gate at vcc and the electrode at vcc/2, against the 10 kohm aimed at, because the estimate took the thin-oxide transconductance and left out body effect. It is now W/L 1/1.2, measured at 10.4 kohm (tt), 12.5 kohm (ss_cold) and 9.9 kohm (ff_hot) in a scratch copy of the full_scale bench with the return 50 mV off the electrode.

## Channel and code-step benches started with a charged blocking capacitor

In the first whole CI run the code_step bench gave 1.00 us at the anodic phase-end edge at every corner, and 8.3 uA flowed through the sense resistor in standby in both d_cosim benches. The sequencer's outputs are undefined at the operating point, so the return switch was open there and the blocking capacitor took a DC voltage of about 0.1 V. Once the switch closed at the end of the tail cycle, the capacitor discharged through it with a 12.5 ms time constant, inside the last settling window and partly inside the anodic charge window (about 0.2 % of the anodic charge).

Fix in the benches: both start the capacitor empty with `.ic`, as after a long rest. code_step then gives 0.036 us and channel -0.02 % and +0.14 % at tt.
