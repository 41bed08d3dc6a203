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

## Anodic phase short by a fixed charge

The charge_left bench (one pulse, 10 us phases, 2 us gap, 1 uF blocking capacitor, return switch open for the pulse, nominal devices) left -3.05 pC at code 1, -2.66 pC at code 16, -1.44 pC at code 77 and -1.11 pC at code 255 at tt (negative is an anodic shortfall). Between pulses the mirror pull-up held the mirror gate at vcc, so each anodic phase began by pulling it down by a Vsg with DAC current that never reached the electrode. The anodic switch also waited on the slow pu_ready stage that the cathodic switch did not, so it conducted about 14 to 25 ns less. The figures below are from `signoff sim signoff/maastim.toml charge_left` at the named corners, in the order the changes were made. Up to the L 4.5 stage of step 6 they ran on the schematic with the array's estimated wire loads. The runs at reltol 1e-4 held the extracted dac_array, with every other block schematic.

1. The pull-up was replaced by a cut in the output branch (XSO under the output cascode, with an always-on copy XSI in the input branch), and a keep-alive sink holds the mirror on its own diode between anodic windows. nonoverlap gained a matching slow stage in the cathodic path and an anodic window latch that drives the cut and the keep-alive. The fixed shortfall was gone, but tt gave +1.26, +2.22, +4.85 and +9.56 pC, an anodic surplus growing with the code.
2. The main mirror pair had only 0.38 to 0.41 V across it (near triode), which gave the anodic side 0.18 % more gain. The vcp diode was made weaker (W 1 to 0.42 um) and the mirror cascodes W/L 800/1, which left 0.55 V across the pair. tt gave +1.21, +1.55, +2.81 and +6.80 pC.
3. Node D sat near 1.5 V in the cathodic phase and near 3.4 V in the anodic one (vcc 5 V), and with L 0.5 group cascodes the array current rose 0.46 uA over that step. The group cascodes and their bias replicas went to L 1 at the same current density. tt gave +1.38, +1.67, +2.63 and +3.90 pC. The first whole run of the configuration then failed settling at the fourth edge at every corner (2.02 us) and gave 16.1 pC at ff_hot, code 255. The window latch held the cut closed until ret_en rose, so the output cascode's source discharged into the electrode (a 30 uA spike) when the return switch closed, 2 us after the anodic edge.
4. The window now closes with ano_en. Settling went back to 0.033 us at tt. tt gave 0.93, 0.77, 1.43 and 2.42 pC and ss_cold stayed under 0.8 pC, but ff_hot gave up to 14.6 pC. At ff and 70 C the array current rises once node D passes about 3.3 V (401.1 uA at 3.98 V against 399.8 uA at 2.7 V in a DC sweep), and the anodic phase held node D a Vsg below vcc.
5. An NMOS cascode XMK with its gate at vcp now sits in the mirror input, which holds node D near vcp - Vgs (about mid-rail) in the anodic phase. Both phases then see about the same node D. tt gave 0.35, 0.77, 0.65 and 0.41 pC, ff_hot at most 0.76 pC, and ss_cold 0.60, 1.03, 1.05 and 1.13 pC.
6. The keep-alive went from about 0.5 to 3.1 uA (two unit widths), which raised the low codes by about 0.3 pC and left ss_cold code 255 at 1.13 pC. Holding the window for the full slow stage (about 14 ns) after the anodic switch opens returned too much of the mirror gate's charge (ff_hot code 255 at 1.17 pC). A half-length stage (ano_held, L 4.5) gave at most 0.96 pC at the three corners, but see the next note: those runs were at the simulator's default tolerance. With reltol 1e-4 in the bench the same circuit gave 1.29 pC at ff_hot, code 255, and a stage of L 1 (about 2 ns) gave at most 0.95 pC (ff_hot, code 255) and 0.70 pC at ss_cold.

Cascodes of L 2 in the mirror and a still weaker vcp diode were tried during step 3 and not kept (no better at code 255, worse at codes 1 and 16). The row has little margin at ff_hot and full scale, because the corner spread of the mirror gate's step at full scale is about 1.7 pC and the window tail can only centre it.

## charge_left figures at the simulator's noise floor

One pC is 1 uV on the bench's 1 uF capacitor, read as the difference of two nodes near vcc/2. With ngspice's default reltol (1e-3) the same deck at ff_hot, code 255, gave 1.75 pC in a signoff run, 1.06 pC run alone and 1.35 pC with a current integrator added beside it. With reltol 1e-4 it gave 1.326 pC, with 1e-5 (and vntol 1 nV) 1.328 pC, and with 1e-4 and a 5 ns step 1.325 pC. The bench now sets reltol 1e-4 (about 25 % slower), and the figures of the earlier notes taken without it are good to about 0.7 pC only.

## charge_left at 70 C on the slow corners and at the compliance bottom

The first `make crossings` (commit e6ba50e, default reltol, so about 0.7 pC either way) gave charge_left at code 255 above 1 pC at three hot crossings: fs_hot 4.33 pC, ss_hot 2.17 pC and ff_hot with res and cap high 1.74 pC, each an anodic surplus. Both crossing runs held the extracted dac_array, with every other block schematic. The recorded run (see Corner crossings, commit b93440c, reltol 1e-4) gave fs_hot 4.23 pC, ss_hot 2.17 pC and sf_cold -1.08 pC (an anodic shortfall), with ff_hot at res and cap high at 0.97 pC. At vcc 4.5 V the bench's cathodic phase holds the electrode near 1.25 V, the bottom of the compliance range, so node D sits only about 0.33 V above its standby level. At 70 C M_dum, whose gate is fixed, then still passes 0.42 uA from the dummy into node D (fs_hot, DC operating point), which the electrode does not supply, and the cathodic phase falls short by about 4 pC over 10 us.

Tried, both at the default reltol: a shorter window tail (L 2 and 1 in ano_held) moved fs_hot only from 4.33 to 4.00 pC. M_dum three times wider (W 600, with its bias replica) cut the leakage to 0.24 uA and gave fs_hot 2.52 pC and ss_hot 0.75 pC, but node D's extra capacitance raised ff_hot at code 255 to 1.94 pC, so it was taken out. The slow-hot case is kept as the charge_left_hot row (code 255, 70 C at every corner) and listed as unmet with its figure. fs_hot and sf_cold, which no locked corner reaches with `at`, are listed in signoff/pending. A real fix needs M_dum turned further off during a phase without letting node D float at the edges.

A third attempt switched M_dum's gate. A new cell, dummy_gate, sat between bias's vdum and steer's vdum port: an inverter supplied from vdum (pfet_g5v0d10v5 10/0.5 in its own well at vdum, nfet_g5v0d10v5 2/0.5 to vss), driven by a new nonoverlap output. That output rose once a phase was requested and either switch had been driven for one slow stage, and fell with the enable. Both switches then stayed driven until a second, shared slow stage showed the gate back at vdum, and the other phase's enable cleared that hold, because a DC operating point could otherwise latch it. In the transient the gate left vdum 13 to 24 ns after the switch gate passed 3.5 V and was back 12 to 21 ns before the switch gate fell through 3 V, at tt, ss_cold, ff_hot, ss at 70 C, fs_hot and sf_cold. M_dum's cathodic current at fs_hot fell from 0.47 uA to below 1 fA. Restoring the gate dropped vdum by 65 to 78 mV, and node D ended each phase up to 0.11 V below its standby level for about 0.2 us. The charge_left figures at code 255 (signoff sim, reltol 1e-4, extracted dac_array, other blocks schematic, on fc02650 with the change applied):

| Run | Before | With the gate switch |
|---|---|---|
| ss_cold at 70 C (charge_left_hot) | 2.17 pC | -0.70 pC |
| fs_hot crossing | 4.23 pC | -0.35 pC |
| sf_cold crossing | -1.08 pC | -1.07 pC |
| ss_cold | -0.70 pC | -0.92 pC |
| ff_hot | 0.95 pC | 1.03 pC |
| ff_hot_rc_high crossing | 0.97 pC | 1.05 pC |

Every other bench of the channel stayed within its row at tt, ss_cold and ff_hot (dnl and charge_balance with two samples only). The change was not kept, because charge_left at ff_hot, code 255, went above 1 pC. Copies of the deck that save device currents split the code-255 figure into its parts. Without the leakage it spans -1.07 to +1.08 pC, and about 1.7 pC of that spread is the anodic mirror's gain. The output cascode passes part of the electrode voltage on to the main device. At ff_hot the electrode sits 0.6 V below the mirror input, the output device gets 4.8 mV more Vsd, and the gain is 0.035 % high. At sf_cold the electrode sits 0.13 V above it and the gain is 0.0075 % low. The earlier ff_hot margin came from the anodic switch opening 0.23 ns before the cathodic one, which the shared end stage removed. A longer cascode alone does not close the gap: L 1.5 and 2 move the cascode source by 3.6 and 3.3 mV for a 0.6 V drain step, against 4.8 mV at L 1 (DC sweep at 400 uA, ff_hot). The mirror's output resistance must rise in both branches (a second cascode, or a regulated cascode with its own stability check) before the dummy gate switch can land.

## Planted mirror fault stopped applying

After the steering and mirror instances gained ports, the first whole run reported the mirror_cascode_bias fault as an error: its patch no longer matched cells/stim_channel.spice (1 of 1 hunk failed). The patch was made again against the new instance lines, with the same change (the mirror cascodes on vcn), and the faults check then caught it on output_flatness.

## Reset check on the routed sequencer

The sequencer testbench read the outputs 1 ns after asserting reset. On the routed netlist, with the PDK's functional cell models and their 1 ns unit delay on the flip-flops, that read raced the flops and gave 7 failures and 4 unknown outputs. The testbench now reads the outputs 10 ns after reset is asserted. No clock edge falls in those 10 ns, so the check still shows that reset acts without a clock, and the RTL and the routed netlist both pass it.

## M_dum gate switch, landed, and charge_left at full scale

M_dum's gate is now pulled to vss while a steering switch conducts (dummy_gate, driven by nonoverlap's dg_off). dg_off rises one slow stage after either switch is driven and falls at once with the enable, and each switch stays driven until one more slow stage shows the gate back at vdum. At tt, ss_cold and ff_hot (charge_left deck with the gate nodes saved, code 255) the gate left vdum 13.8, 19.7 and 11.8 ns after the switch gate passed 3.5 V, and was back 12.2, 16.8 and 10.4 ns before the switch gate fell through 3 V. vdum dipped by at most 80 mV when the gate returned. The pin_short bench now gives 0.003 uA out of the grounded pin at ff_hot (9215 uA before, at ff and 0 C).

With the switch in, charge_left at code 255 read -1.09 pC at ss_cold and +1.015 pC at ff_hot (`signoff sim signoff/maastim.toml charge_left --corner tt,ss_cold,ff_hot`, with the compliance monitor wired in, extracted dac_array, other blocks schematic). Before the switch the same row read -0.70 and +0.953 pC. charge_left_hot at ss_cold read -0.87 pC (2.17 pC before). The compliance monitor's input pair on node D adds about 0.03 pC at ff_hot. The +1.015 pC at ff_hot is the anodic mirror's gain against the electrode voltage (design review case 22). The row stays unmet in signoff/pending, after these attempts, all on the same deck:

1. A second cascode stacked in both mirror branches, with its gate level made inside the mirror from a copy of the vcp diode current. The mirror's gain then moved by at most 0.0015 % from vcc/2 to vcc/2 + 1.05 V (it moved by up to 0.044 % before, DC sweep of the whole channel at tt, ss_cold, ff_hot and sf_cold). But every charge_left figure moved towards an anodic shortfall: -0.73, -0.84 and -0.96 pC at code 255 (tt, ss_cold, ff_hot), -1.26 pC at ff_hot code 77, and -1.25 and -1.57 pC at 70 C on tt and ss_cold. With the output cut open between windows the cascode sources leak into the electrode until they are nearly off, and each window recharges them from the mirrored current. The stacked cascode doubles that charge, and it grows with temperature.
2. A second cut above the cascodes, so that the stack floats between windows. The cut's off-state leakage then charged the stack to vcc, and every code left about +5 pC.
3. The same two cuts, with three small switches that tie the output stack's nodes to the input stack's between windows. Code 255 came to -0.55, -0.94 and -0.09 pC at tt, ss_cold and ff_hot, and charge_left_hot to at most -0.73 pC, but code 1 left +1.05 pC at tt and +2.49 pC at ff_hot. The top node of the output stack sits at the input's level between windows and dumps its charge into the electrode when the window opens, by a larger step the lower the electrode sits. A one-unit keep-alive (in place of two) and a four times smaller top cut changed this by less than 0.2 pC.
4. On the single-cascode mirror, a longer window tail (ano_held L 1.5 in place of 1) moved ss_cold to -1.007 pC and ff_hot to +1.09 pC, so the spread of about 2.1 pC does not fit in the 2 pC window by centring alone.

The single-cascode mirror was kept, because its largest miss is 0.1 pC (0.002 % of a full-scale 10 us phase) while attempt 3 leaves 15 % of a code-1 phase. A mirror whose output stack is steered to a dummy load between windows, so that it never leaves its operating point, is the next thing to try.

## Compliance monitor's cathodic reference and the dummy gate switch

The compliance monitor was designed on the channel before M_dum's gate switch, where the cathodic current drooped once M_dum started to conduct (1 % at node D about 1.07 V at tt, vcc 4.5 V), so its cathodic trip point copies M_dum. With the switch in, M_dum is off during the phase, and the compliance_monitor bench stopped with "current never falls 1 % over the sweep", because its ramp ended at 0.8 V. The ramp now runs to 0.4 V. The current then holds until the group cascodes leave saturation (droop point near 0.43 V on the electrode at ss_cold), and the trip point stays where it was, about 0.7 V ahead of it (compliance_monitor bench, tt, ss_cold and ff_hot at vcc 4.5 V, 10 mismatch samples).


## Anodic compliance flag high at mid-rail at the fs, 0 C crossing

The first `make crossings` with the fault blocks (commit 0563874) gave channel_clip_clear 1 at fs_cold, and the compliance_monitor bench stopped there with "flag_ano is high at mid-rail". The anodic comparator's first stage was right (its output low with the electrode at mid-rail), but its second stage carries a fifth of the vcp diode's current (XA5S, pfet 0.42/20) into a diode in the vdd domain, and XA8 mirrored it twice against a quarter-unit pull-up. With slow PMOS and fast NMOS the long-L copies gave XA5S under half of the pull-up. XA8 is now six times XA7. On the mended cell, `signoff sim crossings/maastim_crossings.toml compliance_monitor --corner fs_cold,sf_cold,fs_hot,ss_hot,ff_cold,sf_hot --at vcc=4.5,5.5` gave every margin positive, the least being a swing margin of 0.020 V at fs_hot and vcc 4.5 V (nominal devices), and the channel bench at fs_cold gave clip_set 0 and halt_high 0. The record in Corner crossings is the run before this change, so its two compliance rows show no figure and fs_cold shows the false clip. The compliance rows at ff_hot_low_supply, ff_hot_rc_high and ss_cold_rc_low were not rerun on the mended cell.

## make pulse failed on a fresh clone

`make pulse` ran `signoff sim signoff/maastim.toml channel --corner tt --at r_tissue=2500`. The channel_clip_set row (5 kohm) sat on the same bench, so signoff judged it at 2.5 kohm, reported it missed and exited 1, and make stopped with exit 2 before the plot. The 5 kohm case moved to the short clip bench (width 5, gap 2), where channel_clip_set now reads its figure, and `make pulse` runs the channel bench with no `--at`. .ci/run now runs `make pulse` before `make test`.

## Anodic compliance flag set by a vdd dip

With vdd at 1.2 V for 2 us across the anodic start (clip bench, 2.5 kohm), clip was set at tt and ss_cold although the phase delivered its current within compliance. XA6, the second stage's enable, was gated at vdd level with its source on XA7's diode at about 0.5 V, so it turned off at a 1.2 V gate. XA5S's current fell from 0.24 to 0.03 uA, XAB4 pulled ao2 high, and over_ano stayed high until vdd returned (13.56 to 15.07 us at tt), where the sequencer sampled it. The anodic enables now come from their own vcc-level latch, sized to flip at a 1.2 V enable, and the tail takes a cascode at vcn with the enable above it, so the 1.8 V tail device never sees more than about 0.8 V.

## DC benches paid a full operating point at every point

signoff runs ngspice with `ngbehavior=hsa`, and in that mode a DC sweep restarts Newton from scratch at each point, as an op does (a two-diode deck took 7.4 iterations a point against 2.3 without it, and `itl2` is not used on that path). From scratch Newton does not find the channel's weakly biased nets: the vcp diode at 1.6 uA, vdum, the anodic mirror input and, at ss_cold, the anodic comparator's tail. Every point fell back to gmin stepping, so compliance took 299 s at tt and dnl_full 693 s. Each phase of the DC benches now solves one seed point, copies the bias nets into nodesets with `alterparam` and resets (benches/dc_start.inc). compliance then took 72 s, dnl 12 s a run and dnl_full 100 s at tt, with every figure equal within the default reltol at tt, ss_cold and ff_hot. A few points a run still fall back.

## Clock receiver: falling threshold too low

With minimum-length feedback devices the Schmitt input's falling threshold was 0.345 V at tt (19 % of vdd) and its hysteresis 0.84 V. The feedback devices were weakened (n 0.42/0.6, p 0.42/1) and the PMOS inputs widened to 1.26 um, which gave 1.095 and 0.645 V.

## Clock receiver timed by its own filter

The first receiver passed each input level to clk_int once it had lasted its filter time (about 0.2 us), so every clk_int edge came from a timer ramp crossing a reader's threshold. In the whole channel two things went wrong, both at tt. First, the phase lengths varied by up to 23 ns from one phase to the next in the clock_glitch bench (5 us phases, so up to 0.45 %), and by less with a smaller time step (about 12 ns at 20 ns steps). The simulator places a ramp crossing only to within its step, and the ramps are straight, so nothing shortens the step there. Second, halt was set with the clock running, in clock_stop, clock_pause and channel: the watch's halt latch flipped within one step of a few ns as clk_int switched, with late still low. With a 0.5 or 1 ns step neither happened, and neither is a property of the circuit, but the rows could not be trusted.

The receiver now takes every clk_int edge from an input edge and uses its timers only to decide whether the level before that edge lasted long enough, so the clock's period passes through unchanged and its edges fall on the bench's breakpoints. Two long timers (about 2 us) bring clk_int to a steady input, which fixes its state at power-up. The watch's latch is now set through long devices with about 100 fF on halt_b, so it needs about 0.1 us to set and cannot flip within one step. The clock_glitch bench then gave phases within 0.006 % of the clean pulse at tt, ss_cold and ff_hot.

## Clock receiver: clk_int edge doubled at ff_hot with slow input edges

With 50 ns input edges at ff_hot the edge-timed receiver gave a falling clk_int edge, a rising one and a falling one within 2 ns (clock_glitch_block, 14 wrong edges). Each edge request lasts only until the old level's timer is precharged and its reader follows, and that was too short for the latch to settle. About 50 fF on each short reader's output lengthens the request to several ns. A buffer between the latch and the 2x output inverter in place of the capacitors still gave 2 wrong edges at ss_cold, so the capacitors were kept.

## Slow clock edges placed by the time step

The clock_glitch bench's pulse on a clock with 50 ns edges came out 0.32 % short in its cathodic phase at tt, because the receiver switches partway along a straight 50 ns ramp, between two breakpoints of the source. The slow edges are now the sum of ten 5 ns steps, which is the same ramp with a breakpoint every 5 ns, and the pulse then matched the 5 ns pulse within 0.006 %.

## CI over its CPU budget with the clock receiver

The CI run of 7d520c1 took 209 CPU minutes (2446 s of wall time on eight cores) against our own budget of 120. The DC benches had been brought from about 75 to 25 CPU minutes (see the note on DC benches above), but the clock receiver made every whole-channel transient slower. A stopped-clock run at tt took 74 CPU s and 4775 time points against 34 s and 2193 points with a plain two-inverter buffer in the receiver's place, and the channel bench took 619 to 693 s a run against 91 to 103 s before (its 245 us hold 490 clock edges). Each edge switches the Schmitt input, the level inverters, one timer's precharge and its reader, an edge request and the latch, and the simulator follows each of them with steps of tens of ps. Tried, on copies of that stopped-clock run at tt:

1. KLU in place of the default solver: 64 against 74 CPU s, and 10 to 40 % on seven other benches with the same figures. Kept.
2. Stopped-clock cases at width 5 in place of 20, so each run is shorter, and one clip point fewer. Kept.
3. No capacitors on the short readers: 4260 points. A buffer between the latch and the output inverter: 4299 points, but with 2 wrong edges at ss_cold in clock_glitch_block. Not kept.
4. Short timers on a tenth of the unit current with 18 fF: 4416 points and 67.5 s. Trapezoidal against gear integration in the channel bench (60 us): gear took 168 s against 123 s. Long readers of L 0.5, a slower precharge, a plain inverter in place of the Schmitt input and ideal capacitors in place of the MIM timers each moved the points by 0 to 9 %. Not kept.

The budget stays unmet and listed in signoff/pending. A receiver with fewer nodes that switch at each edge, or fewer clock edges in the long whole-channel benches, is the next thing to try.

## Segmented mirror: a cascode for every switch

The first segmented anodic mirror gave each of its sixteen segment switches its own 200/1 cascode, so that every conducting cascode carries a quarter of the current in every mode. The idle cascodes, eight on mi and eight on out, doubled the cascode drain area on both nodes, and charge_left at tt moved from -0.061 to -0.311 pC at code 255 and from -0.184 to -0.365 pC at code 77 (signoff sim of charge_left on commit debaa1d against 9a5dc0b, extracted dac_array, other blocks schematic). Segment k of either half now shares one input cascode and one output cascode, since only one switch of each pair ever conducts. The nodes then carry today's drain area, every conducting cascode still carries a quarter of the current, and the systematic quarter-ratio error in the mirror_segments bench fell below 0.0001 % (from -0.03 to +0.007 % with sixteen cascodes).

## Segmented mirror: output cut opened early

Each output switch gate of segment_select drives a quarter of the old cut switch's gate, so with the old drive strength the cut opened 0.47 ns before it used to after the anodic window, about 0.1 pC of charge_left at tt and code 255 (signoff sim of charge_left before commit 5993057, extracted dac_array, other blocks schematic). The pull-up on pu_g in each output gate is now L 0.85, which cuts 1.20 ns after the window against 1.27 ns before.

## Segment-gain bench stopped short

The mirror_segments bench at reltol 1e-6 gave one quarter gain 0.5 % off in some samples. Under signoff's HSPICE mode Newton gave up at that point and the transient fallback stopped early, which left quarter_ratio outliers of +-0.07 % (signoff sim of mirror_segments before commit aead9b0, schematic mirror on its bias chain with the extracted dac_array). The bench now solves at reltol 1e-5 from guesses seeded by a first solution. No run fell back in 180 runs, and where both settings converged the gains agreed to 1e-9.

## Output half joined to the input between windows

Keeping the output half's input switches on until the anodic window opens, so that the output segments wait at the input's operating point, moved every charge_left figure by about -0.45 pC (tt code 255 -0.49 pC, ss_cold code 255 -1.485 pC, ff_hot +0.584 pC, signoff sim of charge_left on an uncommitted copy of commit 559f95f, extracted dac_array, other blocks schematic). Eight segments share the 3 uA keep-alive current then, so the mirror gate waits further from its operating point and makes a larger step at the window's start. The spread between ss_cold and ff_hot stayed about 2.07 pC, so it did not close either row, and it was not kept.

## Testbench unknowns from Icarus

In Icarus 13.0, `$isunknown` on a concatenation of fully known sequencer outputs returned 1 from the 63rd quarter pulse on, inside an automatic task, and the sequencer testbench reported false failures. The segment check now uses a reduction XOR compared with 1'bx, and the count of unknown outputs tests each bit against 0 and 1.

## Model compliance edge inside the channel's

The first fit of the model's cathodic compliance edge put its 1 % droop point 28 mV inside the channel's at tt. A free two-parameter fit over losses from 0.1 to 10 % missed the 1 % point, and the edge was mapped from node D to the electrode with the switch resistance at mid-rail, although at the edge the switch drops about 18 mV rather than 33 mV. The fit now passes through the interpolated 1 % point and fits only the softness, and the cathodic edge is taken on the electrode voltage. The droop points agree within 0.65 mV at every corner in the model bench (signoff sim of the model bench on commit 12e0329, model against the extracted dac_array with other blocks schematic).

## Asymmetric pulse: quarter-phase gain at ff_hot

With the segmented mirror on 200/1 cascodes, the asymmetric pulse (10 us full cathodic phase, 40 us quarter anodic phase) left +1.478 pC (cathodic first) and +1.301 pC (anodic first) at ff_hot and code 255, against our own 1 pC, while every other corner and code was within 0.80 pC (signoff sim of charge_left on commit 72920ed, extracted dac_array, other blocks schematic; the attempts below are signoff sim runs on uncommitted copies of it). A DC sweep of the mirror_segments circuit showed the same gain in both modes at the same electrode voltage, rising about 0.028 % a volt as the electrode falls. The quarter phase holds the electrode about 0.75 V lower than a full phase, so the output cascode has more Vsd, and its finite gain lets the output segment's drain follow. Tried, each at ff_hot, tt and ss_cold and code 255 first:

1. A cascode for every switch (sixteen 200/1): +1.34 and +1.16 pC, but charge_left at tt moved to -0.31 pC at code 255 (see the note on the segmented mirror's cascodes). Not kept.
2. The shared cascodes at 400/2: +0.99 and +0.83 pC, but output_flatness at ss_cold and vcc 4.5 V rose to 6.87 %, because the longer cascode needs more Vsg and the segments lose headroom. In DC its source still moved 8.1 mV over the swing, as at 200/1. Not kept.
3. Segments of 175/4: every figure moved by about -2 pC (charge_left at tt -2.09 pC), because the doubled gate area doubles the gate-step charge that the output never receives. Not kept.
4. The shared cascodes at 800/1: the segment drain moves 7.2 mV over the swing and the asymmetric pulse is within 0.90 pC at every corner and code (worst ff_hot code 16, -0.898 pC). The equal pulse moves by about -0.17 pC at ss_cold (charge_left -1.19 pC at code 255, -1.30 pC at 70 C), which keeps charge_left and charge_left_hot unmet. Kept, because it meets the asymmetric rows and breaks no row that was met.

## CI time with the pulse modes

The CI run of a12c7fd took 4050 s of wall time and 450 CPU minutes on eight cores, against our own aims of 30 minutes and 120 CPU minutes (2446 s and 209 minutes on 7d520c1). The pulse modes added the asymmetric bench (66 runs, 1289 s), charge left in every order and ratio (45 runs against 15), the segment gains (180 DC runs, 447 s), the swapped charge balance (30 more runs) and the model's wide compliance comparison (the model bench went from about 10 s to 138 to 247 s a run, and its planted fault with it). Benches whose circuit did not change also took 1.3 to 2 times as long a run as on 7d520c1 (clock_watch 47 to 51 s against 25 to 34 s, flow 194 s against 111 s), so the machine itself was slower. `make pulse`, one channel run on one core, now runs beside `make test` rather than before it. Both aims stay unmet and listed in signoff/pending. Fewer clock edges in the long whole-channel benches remain the largest saving to try, since the channel, clock_glitch and clock_pause benches alone took 8328 s.

## Crosstalk of two channels on one bias

With both channels' unit gates on one vbn (both reference legs on it, twice the reference current) a code step of channel B from 0 to 255 kicked channel A's steady full-scale cathodic current by 24.0 % and left 1.57 % 1 us later (1.97 % after the step back to 0), against our own 0.1 % row (`signoff sim signoff/maastim.toml crosstalk --corner tt` on dde387c's parent circuit, schematic blocks). The units of a group that switches on go from triode to saturation and take about a picocoulomb of channel charge from the gate node, and more decoupling only trades the kick for a slower recovery at 1 us. B on its own vbn still left 0.240 %, because its group cascodes kick the shared vcn by 82 mV. The fix is a gate_buffer for each channel, which copies the unit current into the channel's own reference leg and its own vcn stack with the single channel's MIM on both, and one reference_leg on the shared vbn: 0.0529 % at tt, 0.0547 % at ss_cold and 0.0555 % at ff_hot (schematic blocks, dde387c).

## Drawing the output stage and the bias

DRC: Magic's LU.3 (p-diffusion more than 15 um from an n-tap) on the mirror's 200 um cascode fingers, mended with an n-tap in every gap between devices; metal2 via enclosure at track ends; MIM plates too near unrelated metal3 (capm.11), mended by joining every plate on its wide side; metal1 patches short of their via pads; mcon and metal1 rules at generated guard-ring corners, mended with half-covered ring vias. LVS: a label on a generated subcell's metal left vss unlabelled in the top cell; the mirror's switches drawn 0.5 um low by an integer division, so their gates missed the contacts; a dummy segment's gate track without a via; the bypass diode's gate riser shorted vbn to vss on metal3; half of group 7's switch with its gate open. Extraction: the mirror's wiring (0.80 pF on mi, 0.43 pF on out against 100 fF estimates) moves the charge left by about +0.25 pC at every corner, so charge_left and charge_left_hot at ss_cold are now met (0.931 and 0.960 pC) and charge_left_anodic_first now misses at ff_hot code 1 (1.195 pC), from `signoff sim signoff/maastim.toml charge_left --corner ss_cold|ff_hot` on 69c92b3 with all five blocks extracted. The mirror's planted width fault changed only the schematic, which the extracted channel no longer simulates, so the fault now narrows the drawn segments as well. Two block decks printed no value at first, because each printed a vector after a second operating point had replaced the plot that held it; each now prints after its own operating point.

## Clock receiver: four times the cost of its job in every whole-channel run

A whole-channel run at tt (the channel bench at width 10, gap 2 and 50 us, with `rusage all` after the tran, five drawn blocks extracted) took 69,046 Newton iterations with the receiver of 6da4bda and 19,444 with two kit inverters in its place. What costs is the number of events the simulator must follow closely at each clock edge, not the number of devices: in the first 12 us, with the channel in standby and the clock running, two inverters took about 25 timepoints a half period and the same inverters with 20 fF on clk_int 35 to 38. Regenerative snaps (the Schmitt stage, a latch), loaded nodes that move within a nanosecond, precharge tails and timers that reach the rail in the middle of a period each cost 10 to 20 timepoints an edge. A deck of the receiver alone did not predict this (2.7 times two inverters there, 3.55 in the whole channel).

The receiver now drives clk_int with a tri-state inverter of the Schmitt output and a weak keeper. The low timer enables the pull-up and the high timer the pull-down, so every clk_int edge still comes from an input edge, two stages after the pin. A short timer runs down only while clk_int and the input both sit at its level and is precharged once clk_int has left it, so an accepted edge keeps its enable until clk_int has switched, and the 50 fF edge stretchers and the long-L readers are gone. One mismatch timer, running down only while input and clk_int disagree, replaces the two long timers and sets the operating point and a clock stopped after a glitch. Runs as above on e769884, the ratio against two inverters:

| Design | Timepoints | Rejected | Iterations | Analysis s | Ratio |
|---|---|---|---|---|---|
| Two kit inverters | 4,265 | 859 | 19,444 | 47.4 | 1.00 |
| Two inverters with the cell's 20 fF wire estimate on clk_int | 5,903 | 1,392 | 25,065 | 71.5 | 1.29 |
| Receiver of 6da4bda | 13,535 | 3,877 | 69,046 | 192.9 | 3.55 |
| Attempt 1: timers precharged by clk_int and read by gates, NOR latch, one mismatch timer | 10,957 | 3,059 | 58,419 | 234.8 | 3.00 |
| Attempt 2: tri-state output and keeper, half-unit timers | 7,875 | 1,822 | 46,199 | 192.6 | 2.38 |
| As built (unit timers on 13 by 13 um MIM) | 9,380 | 2,571 | 46,866 | 245.5 | 2.41 |

Analysis seconds were read on a loaded machine and are not comparable from row to row; iterations repeat exactly. Attempt 2 gave 6 wrong edges and a 0.044 us rising delay at ss_cold in clock_glitch_block, because its timers ran past the 0.45 us half period of the clock with 50 ns edges, so the timers went back to one unit on a larger MIM. Attempt 3, a short-L Schmitt stage and a stronger output stack, cut the first 12 us by 9 % but narrowed the hysteresis to 0.18 V with the falling threshold 15 mV below the clock_stop case at half of vdd, so it was not kept. A stronger or a slower precharge each cost 2.5 to 3 % more. The receiver's ratio of 2.41 against our own 1.3 stays in signoff/pending: the 20 fF wire estimate on clk_int, which the cell keeps until it is drawn, takes 1.29 of it with no receiver at all.

## Two channels of a pair 9 % apart

stim_pair at code 255 with 10 mismatch samples gave each channel's full scale 373.68 to 426.72 uA and the A/B ratio up to 9.39 % off at ss_cold (`signoff sim signoff/maastim.toml pair_match --corner C` on 6da4bda). gate_buffer and reference_leg wrote `m=8` on kit devices, which gives eight copies one draw of one device's mismatch, and the channel copy rested on a 1:1 pfet_g5v0d10v5 mirror of 64 um2 a side. Every kit device is now repeated where the count matters (no `m=` is left on a kit device in cells/). reference_leg holds what the channels share: the reference units, an 8-unit copy of iref and one 1225 um2 input segment of the channel mirrors on its own cascode gate vcq. Each gate_buffer has two output segments of the same size at twice iref into the array's own eight reference units and a second eight-unit reference leg, so the ratio rests on 16 units a channel and 2,450 um2 of PMOS. Attempts, at tt unless said:

1. Two segments cascoded at vcp: ratio 0.85, 0.89 and 0.80 % at the three corners, but crosstalk 0.138 %, because the anodic mirrors kick vcp by about 0.12 V at each anodic start. The channel mirrors now have their own decoupled vcq.
2. Three segments and 24 units a channel: cathodic 0.53 %, anodic 1.64 % (sample 9).
3. As built on b12be5d: full scale 393.50 to 405.55 uA and the ratio within 0.95 % at every corner. On 30 other seeds (`--samples 30 --seed 1000`, tt) one sample read 1.23 % anodic.
4. Two input segments: crosstalk 0.060 %, anodic ratio 2.02 %.

The anodic ratio is limited by the two channels' own anodic mirrors, whose gain spreads 0.27 to 0.45 % a channel. Any change to devices ahead of the mirrors in the netlist moves the draws, and after the mirror's follower (below) was merged the same bench gave 1.326 % at tt sample 9, so pair_ratio stands in signoff/pending with that figure. Meeting 1 % with margin needs each anodic mirror at about 0.2 %, about three times its area. Crosstalk rose from 0.051 to 0.071 % at tt (0.067 and 0.074 % at ss_cold and ff_hot), within its 0.1 % row, because a 0.54 mV kick on the shared vbn now reaches the slower shared vbp with its 6,125 um2 of gates.

## Anodic mirror: its halves 0.16 V apart at code 1

At code 1 the mirror's gate rises towards vcc, and with its cascodes on a fixed vcp the input cascode fell into triode at ff_hot: the input segments' drains sat at 4.754 V and the output segments' at 4.598 V, and the mirror's gain at code 1 was 2.09 % off its gain at the other codes (mirror_codes bench, ff_hot, 6da4bda), with a code-1 charge imbalance of 2.69 %. No fixed vcp serves every corner (a sweep needed at most 1.5 V below vcc at ff_hot and at least 1.5 V at ss_cold). The cascode gates now sit on a native nfet_05v0_nvt follower about 0.65 V below the mirror gate, fed by a pfet copy of the vcp diode and an nfet_g5v0d10v5 sink, and vcp sets only the follower's current.

With the sink at 1.6 uA (b9bfe68) the cascode gates, 6,400 um2 of them, lagged at a full-scale window start: 3.08 pC left anodic-first at code 255, ff_hot, and 0.373 us of settling at tt. The sink now carries about 13 uA, which gives, on 093e351 with nominal devices:

| Row | tt | ss_cold | ff_hot | 6da4bda (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| mirror_gain_codes (%) | 0.087 | 0.069 | 0.126 | 0.170 / 0.089 / 2.09 |
| mirror_drain_split (mV) | 7.5 | 5.4 | 11.1 | 13.8 / 6.8 / 156 |
| charge imbalance at code 1 (%) | 0.148 | 0.025 | 0.324 | 0.42 / 0.22 / 2.69 |
| charge imbalance at code 4 (%) | 0.063 | 0.020 | 0.139 | not run |

charge_left_anodic_first at ff_hot went from 1.195 to 0.261 pC at code 1, so its miss had the same cause. The follower costs standby current: 29.2 uA at tt against 11.7 before, within the specification's 40 uA but over the plan's 15 uA target, and stim_pair carries it twice. Settling at tt went from 0.0565 to 0.0955 us. charge_left_asymmetric now misses at ff_hot (1.013 pC at code 255, cathodic first, against 0.902 pC before): the larger sink brought it from 1.143 to 0.951 pC on the schematic, and a sink of 16 times would take standby past 40 uA. A sink at full current only inside the anodic window is the next thing to try. The planted fault mirror_cascode_bias fed vcn to the mirror's vcp pin, which now only moves the follower's current and leaves output_flatness at 0.035 %. It now gives the output cascodes the fixed vcp in the schematic and in the layout, and the mirror_drain_split row reads 331 mV at tt with it.

## DC benches paid for the switch drive at every operating point

Every operating point of the dnl bench took about 65 Newton iterations, because the level shifters, the nonoverlap block and segment_select hold latches that Newton must settle from its guess at each point, although at DC they only set the switch gates to their rails. One dnl run took 18.6 s of ngspice at tt (`signoff sim signoff/maastim.toml dnl --corner tt` on 6da4bda, five drawn blocks extracted), and 91 runs of it are in CI. The DC linearity and compliance benches now simulate benches/output_stage.inc: bias, array, cascodes, steering, dummy gate, anodic mirror and return switch, wired as in stim_channel (a test compares the instance lines), with the switch gates driven from the bench at the levels that the drive gives in each phase. The monitor's and the watch's inputs on these nets are gates and draw no DC current. Old and new at tt, nominal devices, on a757b5a's parent circuit:

| Bench | Figure | Whole channel | Output stage | ngspice s a run, whole / stage |
|---|---|---|---|---|
| dnl | dnl_lsb | 0.00029237 to 0.0014392 | 0.00029236 to 0.0014391 | 18.6 / 4.0 |
| dnl | inl_lsb | 0.00027815 to 0.016644 | 0.00027812 to 0.016724 | |
| dnl_full | inl_lsb | 0.00031278 to 0.0099886 | 0.00031277 to 0.0099627 | about 135 / 16 |
| dnl_full | carry_method_lsb | 0.0000034555 to 0.0016593 | 0.0000034657 to 0.0023428 | |
| compliance | flatness_pct (vcc 4.5) | 0.0058919 to 0.032646 | 0.0058919 to 0.032646 | about 85 / 5 |

The full sweep's currents agree within 1e-5 of each other at every code in both phases. The compliance sweep also serves the model bench's wide comparison.

## Whole-channel benches longer than their figures need

The channel and code_step benches waited 20 us in standby before start, and the channel bench ran 10 us past its tail. Both now start at 5.2 us and stop 2.5 us after the tail cycle, as the clip bench does. The channel bench keeps the specification's pulse (code 255, 100 us phases, 10 us gap), and `make pulse` runs the same deck at 10 us phases and a 2 us gap, with the deck writing its code, width and gap for the measurement and the plot. At tt on the merged circuit of this change (114db22's parent tree, five drawn blocks extracted):

| Bench | Figure | Before | After | CPU s of the whole `signoff sim`, before / after |
|---|---|---|---|---|
| channel | charge_error_signed_cat_pct | -0.056187 | -0.056868 | 719 / 629 |
| channel | charge_error_signed_ano_pct | -0.046842 | -0.046464 | |
| code_step | settle_us, longest (receiver of 6da4bda) | 0.057227 | 0.057452 | 323 / 247 |
| make pulse (10 us phases) | charge_error_signed_cat_pct / ano | | -0.041335 / -0.048399 | 1,000 or more / 156 |

halt and clip stay 0 in both channel runs. Each `signoff sim` includes about 30 s of extracting the drawn blocks.

## CI time after the receiver and the output-stage benches

The CI run of 3a52169 took 22081 CPU seconds (368 minutes) and 3186 s of wall time on eight cores, against 27001 s on a12c7fd, our own aim of 120 minutes and the limit of 180 (per-bench seconds in the README's bench time table). The DC benches' move to the output stage saved about 2,300 s (dnl 2193 to 362 s, compliance 265 to 27 s, the model bench 578 to 267 s and its planted fault 842 to 432 s), `make pulse` went from one channel run (1294 to 1404 s on a12c7fd) to 156 CPU s measured alone at 10 us phases, and the clock receiver's redesign and the shorter lead-ins took the channel bench from 1294 to 1404 s a run to 778 to 849 s and clock_glitch from 853 to 897 s to 633 to 667 s. The whole-channel benches took 9,268 s, 43 % of the run, and charge_left (2,484 s for 45 runs), compliance_monitor (2,403 s for 66), charge_balance (1,538 s for 60) and asymmetric (1,307 s for 66) are the largest of the rest. What is left is the cost of a transistor-level channel of about a thousand devices at every Newton iteration (3.5 ms an iteration in a compliance_monitor run at tt, three quarters of it in matrix load) and of the receiver's events at each clock edge. The next steps are the receiver's last factor of two, which needs its output's wire load known from layout, and whole-channel benches that share one run where their figures allow it. Both figures stay in signoff/pending.

## CI run of 1c0a146 stopped by its sign-off target

The CI run of 1c0a146, whose circuits and benches are those of c7609b5, exited 2 after 6675 s (45376 CPU s): `make test` failed at its signoff target, one `signoff run` having failed, while `make pulse` passed. The part of its output on record holds steer's SIGNOFF PASS, the pending list and make's error, but not which check failed. The whole `.ci/run` of c7609b5, on a host that took 48682 CPU s for the same work, passed, and its longest runs were the channel bench (1581 to 1754 s a run) and clock_glitch (1574 to 1671 s), against signoff's 30 minutes for a run, so a whole-channel run past that time is the likely cause; the record does not show it. Fix: the channel and clock_glitch benches may run 60 minutes (`minutes = 60` in benches/channel.toml), which no figure depends on. The whole `.ci/run` of 5e4479c, with that change, passed in 6025 s and 40328 CPU s, with the channel bench at 1267 to 1452 s a run and clock_glitch at 1136 to 1176 s, and every figure as on c7609b5.

Tried first, on a copy: ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE devices, as the six benches that run the sequencer in Icarus do, and `set xtrtol=7` restores it. Four of them were run at all three corners (up to nine ngspice runs on eight cores at a time; clip and clock_stop were not run). Their runs took a half to two thirds of the time of c7609b5's (channel 675 to 882 s, clock_glitch 730 to 952 s, code_step 155 to 199 s, clock_pause 500 to 622 s), but the sequencer's phases came out wrong: the cathodic phase lasted 94 clock cycles at tt (-6.05 % of its charge) and the anodic phase 99 at ss_cold (-1.07 %), and clock_slow_edges read 0.096 % at tt against 0.016 %. Not kept; why the sequencer lost those edges was not looked into.
