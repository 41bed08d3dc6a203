Design review
=============

The plan was reviewed before any circuit work by reading it against the specification. Each
finding below came with a worked failing case. The plan was changed as listed and no limit was
eased. A second reading of the revised plan gave cases 11 to 14, which were each checked with
the shortest simulation that shows them (one bench at tt, with the fix taken out of a scratch
copy). Figures without a named run come from the CI run of commit bb4b5de, on the schematic.

A review of the circuit as built gave cases 15 to 17. Cases 18 to 20 were found while mending
15 and drawing the array. Case 21 comes from the corner crossings (make crossings on b93440c) and
case 22 from the third attempt to mend it.

A run of the whole channel under single faults and mode changes gave cases 23 to 26, and a
reading of the plan for fault behaviour and pulse modes gave cases 27 to 31. This table holds
those that the fault blocks answer (23 to 26, 29 and 31). Cases 32 to 34 were found while
building them. Unless a run is named, the figures come from `signoff sim` at the corner given,
with the extracted dac_array and every other block schematic, on commit 0563874.

A run of the fail-safe channel under clock, reset and supply faults gave cases 35 to 37, and
cases 38 to 40 were found while answering them. Their figures come from `signoff sim` on the
commits of that work, with the extracted dac_array and every other block schematic.

The pulse modes answer cases 27 and 28, and cases 41 to 45 were found while building them.
Their figures come from `signoff sim` on the commits of that work, with the extracted dac_array
and every other block schematic, unless a run is named.

A review of the drawn output stage, the pair and the pulse modes on 6da4bda gave cases 48 to
50, and a run of low codes at the hot corners gave cases 51 and 52. Cases 53 to 55 were found
while answering them. Their figures come from `signoff sim` on the commits named, with
dac_array, dac_cascode, bias, steer and anodic_mirror extracted and every other block
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Break-before-make steering lets node D float. At code 255 the array drains fall to 0 V,
       every unit leaves saturation and vbn is kicked, so the phase current starts 20 to 60 %
       off and takes 0.5 to 0.9 us to reach 1 %.
     - high
     - M_dum's gate is fixed at vdum, so M_dum and M_cat or M_ano form a differential pair and
       node D never floats. vbn, vcn and vdum are decoupled with MIM capacitors.
     - settling row, every corner, vcc 4.5 and 5.5 V
   * - 2
     - Power-up with vcc first leaves the cross-coupled shifters in any state, which can connect
       the electrode to the unpowered vdd (about 0.65 mA).
     - high
     - supply_guard holds every shifter low, and so the mirror output cut open, until vdd is valid.
     - startup row, both orders, both vcc extremes
   * - 3
     - A pfet_01v8 dummy load drops 1.1 V at 400 uA at ss_cold, so node D falls below the
       cascodes' saturation at rest.
     - high
     - The dummy is pfet_01v8_lvt (0.57 V drop at ss_cold in the full_scale bench).
     - standby_node_d_margin row, settling row
   * - 4
     - The iref pin sat on vcn, above vdd, so a reference fed from vdd saturates.
     - medium
     - iref enters the reference leg's low-voltage cascode diode, so the pin is vbn.
     - full_scale row with the bench's iref source
   * - 5
     - Settling to 1 % of the final value cannot be measured after the phase-end edges, whose
       final value is leakage.
     - medium
     - The band is 1 % of the full-scale step on all four edges.
     - settling row; settling tests on known exponentials, rising and falling
   * - 6
     - The shifter's worst case is ss, 0 C, vdd 1.62 V with vcc 5.5 V, which no corner held.
     - medium
     - settling and startup run at vcc 4.5 and 5.5 V at every corner.
     - settling and startup rows
   * - 7
     - Anodic mirror mismatch was budgeted at 400 uA; at 120 uA it leaves little margin on
       charge balance.
     - medium
     - Main mirror devices are 1,400 um2 each (W/L 700/2).
     - charge_imbalance row, 10 samples at every corner
   * - 8
     - CI time of 256 fresh operating points per DNL sample.
     - medium
     - The dnl bench measures code 0, full scale and both sides of every carry (16 codes a phase),
       since the DNL of each step depends only on the carry that it crosses. One full sweep of
       every code at typical shows that this holds (0.004 LSB).
     - dnl row; dnl_carry_method row; wall time printed per configuration
   * - 9
     - At low codes node D met the dummy node when the dummy path came back, pushing charge into
       vdd at each phase end.
     - low
     - Removed by fix 1, since M_dum only conducts from the dummy into node D.
     - charge_imbalance row
   * - 10
     - The anodic phase draws 800 uA from vcc, not 400 uA.
     - low
     - Budget corrected.
     - channel bench prints vdd and vcc currents in each phase
   * - 11
     - With either supply absent the reference leg is open and iref charges vbn towards the
       source's compliance. Without a fix the startup bench showed vbn at 600 V (ideal source,
       100 Mohm) while the electrode current stayed under 1 uA, so the startup row passed.
     - high
     - A diode-connected nfet from vbn to dref carries iref whenever the leg is open. In
       operation it is off, and whatever it carries still flows through the reference units.
     - startup_vbn row (at most 1.95 V), both orders, every corner
   * - 12
     - Nothing removes charge left on the blocking capacitor, so an imbalance accumulates over a
       pulse train and uses up the headroom.
     - medium
     - A return pin and a switch of about 10 kohm (return_switch) connect the electrode to it in
       standby only. The sequencer opens it three cycles before the cathodic phase and closes it
       one cycle after the anodic phase.
     - pulse_train_drift row: eight pulses at 250 pulses/s with the anodic phase 1.5 % short drift
       0.07 mV in the last period at tt, against 0.79 mV with the switch removed
   * - 13
     - Width and gap read live during a pulse give unequal phases. A scratch copy of the RTL that
       counted against the live width pin gave 2228 mismatches in the Icarus bench.
     - medium
     - The sequencer latches width and gap when it accepts start, and both phases use the
       latched width.
     - sequencer_bench row, which changes both inputs in every busy state
   * - 14
     - A code change made with start kicks vbn, and the first phase begins before it recovers.
       With a one-cycle lead-in the cathodic edge took 0.38 us at tt (against 0.037 us with
       three cycles).
     - medium
     - The sequencer waits three cycles after accepting start before the cathodic phase.
     - code_step_settling row, whole channel with the code stepped at start
   * - 15
     - The anodic phase delivers a fixed charge less than the cathodic one. The mirror gate
       rested at vcc, so the DAC current first pulled it down by a Vsg, and the anodic switch
       waited on one more slow nonoverlap stage. The charge_left bench (10 us phases, 2 us gap)
       left -3.05 pC at code 1 and -1.11 pC at code 255 at tt.
     - medium
     - The mirror output branch is cut outside the anodic window, and a 3 uA keep-alive sink
       parks the mirror gate near its operating point. Both steering switches wait on one slow
       stage. The window closes about 2 ns after the anodic switch opens. The six steps and their
       figures are in the design failure notes (Anodic phase short by a fixed charge).
     - charge_left row (at most 1 pC) at codes 1, 16, 77 and 255, every corner, nominal devices:
       worst 0.953 pC at ff_hot, code 255 (CI run of commit 3435d6b)
   * - 16
     - With the electrode pin held at 0 V during a cathodic phase (pin shorted to ground),
       M_dum turns fully on and the dummy path sources current from vdd out of the pin.
     - low
     - Not limited. A fixed limiter in the dummy path costs node-D margin, which the
       standby_node_d_margin row holds at 0.257 V against 0.2 V (CI run of commit 3435d6b). The README states the limit
       and its figure as a known limitation.
     - pin_short bench (no row): 9215 uA out of the pin at ff, 0 C, vcc 5.5 V, code 255
       (commit b93440c), stated in the README under Known limitation
   * - 17
     - The planted mirror-width fault moves the model and the transistors together, so
       model_agreement still passes.
     - low
     - The model bench also prints the model's own full-scale current in each phase and the
       mirror gain that it used, and rows of our own hold those currents to the full_scale limits.
       The mirror_width fault has two entries, one on full_scale and one on the model's anodic row.
     - faults check: mirror_width_full_scale (full_scale) and mirror_width_model
       (model_full_scale_ano). On a scratch copy at tt both read 360.20 uA and the mirror gain
       0.901, while model_agreement still read 0.0001 %
   * - 18
     - The first mended window latch held the output cut closed until ret_en rose. When the
       return switch then closed, 2 us after the anodic edge, the output cascode's source
       discharged into the electrode (a 30 uA spike), and the fourth settling edge read 2.02 us
       at every corner.
     - high
     - The window closes with the anodic request, held about 2 ns by its own short slow stage.
     - settling row (fourth edge), code_step_settling row
   * - 19
     - At ff and 70 C the array current rises once node D passes about 3.3 V (401.1 uA at
       3.98 V against 399.8 uA at 2.7 V, DC sweep), and the anodic phase held node D a Vsg below
       vcc. The anodic phase delivered 0.4 % more than the cathodic one, 14.6 pC at code 255.
     - medium
     - An NMOS cascode with its gate at vcp in the mirror input holds node D near mid-rail in
       the anodic phase, as the electrode holds it in the cathodic phase.
     - charge_left row at ff_hot
   * - 20
     - One array unit wired to the wrong group bus changes group 6 by 1.6 % and group 7 by
       0.8 %, which no transistor row catches reliably.
     - medium
     - The array is drawn from a placement table that the script computes, and LVS compares
       each group's merged width.
     - group_bus fault in the dac_array configuration (lvs fails with it)

   * - 21
     - At the crossings charge_left missed 1 pC at code 255: 2.17 pC at ss, 70 C, 4.23 pC at fs,
       70 C (both anodic surplus) and -1.08 pC at sf, 0 C, all at vdd 1.62 V and vcc 4.5 V.
       Every other row held at all nine crossings (make crossings on b93440c). At 70 C and the bottom
       of the compliance range M_dum, whose gate is fixed, passes about 0.4 uA into node D in
       the cathodic phase.
     - low
     - Not mended after three attempts (design failure notes, charge_left at 70 C). A wider
       M_dum halved the leakage but raised ff_hot at code 255 to 1.94 pC through node D's
       capacitance. A gate switch for M_dum removed the leakage (charge_left_hot -0.70 pC, fs_hot
       -0.35 pC) but left ff_hot at 1.03 pC, because of case 22, so it was not kept. Listed unmet
       in signoff/pending with the figures.
     - charge_left_hot row (code 255 at 70 C, every corner), unmet; make crossings for fs and sf
   * - 22
     - With the dummy leakage removed, charge_left at code 255 still spans -1.07 pC (sf, 0 C,
       vcc 4.5 V) to +1.03 pC (ff_hot, vcc 5.5 V). The anodic mirror's gain follows the
       electrode voltage through its output cascode (+0.035 % at ff_hot, where the electrode sits
       0.6 V below the mirror input, and -0.0075 % at sf_cold), about 1.7 pC of the 2.1 pC spread.
     - medium
     - Open. The mirror's output resistance must rise in both branches before the gate switch
       of case 21 can land.
     - charge_left row at ff_hot, charge_left_hot row, make crossings (fs_hot, sf_cold)
   * - 23
     - The clock stops after an edge in the middle of a phase (width 20, code 255, tt). The phase
       never ends: busy stays high, the return switch stays open, and the 1 uF capacitor takes
       about 1.66 uC before the electrode meets node D's standby level.
     - high
     - clock_watch restarts a timing node at every clock edge, rising and falling, and latches
       halt once no edge has come for about 4.5 us. halt resets the sequencer, whose registered
       outputs then hold both steering switches off and the return switch closed, until rst_n.
       The clock_stop bench stops the clock in each phase, stuck low and stuck high: 1.78 to
       1.83 nC after the last edge and 4.43 to 4.56 us to halt at tt.
     - clock_stop_charge and clock_stop_timeout rows (every corner), channel_halt row,
       clock_watch_capacitor fault
   * - 24
     - start held high runs pulses back to back, with the return switch closed only 1 us a
       period, so an imbalance of 106 pC a pulse settles near 1.37 V on the capacitor.
     - medium
     - The sequencer takes start on its rising edge only, and after each pulse rests with the
       return switch closed for as many cycles as the pulse took, refusing start meanwhile. In
       the sequencer bench, widths 1, 2 and 255 gave 7, 9 and 515 cycles with the return open
       and as many of rest.
     - sequencer_bench row (start held high, start in the rest, rest length, halt in every
       state), routed_sequencer_bench row
   * - 25
     - A load above about 3 kohm at full scale clips the cathodic phase while the anodic phase
       keeps its current, leaving 4.3 nC of anodic surplus a pulse, and nothing tells the host.
     - medium
     - compliance_monitor holds a comparator for each phase, on only in its phase. The
       sequencer samples each at its clock edges in the phase and shows clip from the end of
       the pulse to the next accepted start.
     - compliance_swing_margin and compliance_droop_margin rows (10 mismatch samples, every
       corner, vcc 4.5 and 5.5 V), compliance_flag_settle row, channel_clip_set row (5 kohm),
       channel_clip_clear row
   * - 26
     - Case 16, not mended before: 9215 uA out of a grounded pin at ff, 0 C, vcc 5.5 V.
     - medium
     - M_dum's gate is pulled to vss while a steering switch conducts and is back at vdum at
       least 10 ns before the switch opens (10.4 ns at ff_hot). The pin sources 0.003 uA at
       ff_hot.
     - pin_short_sourced row (every corner)
   * - 27
     - The asymmetric pulse breaks the cancellation of a common conduction shortfall of the two
       steering switches: the full phase loses the current times the shortfall and the quarter
       phase a quarter of that, 4.2 to 7.5 pC at code 255 for the 14 to 25 ns that the plan
       assumed. On the channel as built (commit 9a5dc0b) each switch's charge-equivalent
       conduction time, from the settling bench at tt, ss_cold and ff_hot, lay within 2.8 ns
       of its enable (cathodic -2.8 to +2.1 ns, anodic -1.9 to +1.3 ns). The nonoverlap
       block already delays both edges of each switch by about one slow stage (turn-on waits
       for its ready stage, turn-off for M_dum's gate to return): at tt the gate crossed 2 V
       14.6 and 15.0 ns after cat_en rose and fell, and 14.8 and 13.6 ns after ano_en.
     - medium
     - No change to the switch drive. The asymmetric pulse leaves at most 0.80 pC at tt and
       0.79 pC at ss_cold over codes 1, 16, 77 and 255 in both orders, but 1.48 pC (cathodic
       first) and 1.30 pC (anodic first) at ff_hot and code 255, from the quarter phase's
       gain rather than from the switches (case 43).
     - charge_left_asymmetric row (both orders, codes 1, 16, 77, 255, every corner)
   * - 28
     - Read with one output segment, "the input set and the output set trade places" gives one
       input segment against four outputs, 16 times the current. Even read as halves, one
       segment against four has a ratio sigma of about 0.8 %, and halves that only swap leave
       a first-order residue in the quarter mode. A host alternating the ratio would tie each
       ratio to one assignment.
     - medium
     - One half of four segments is always the input. The halves trade roles pulse by pulse
       and the quarter phase's output segment steps through its half, with a toggle for the
       equal phases and a count of eight for the quarter phase, each kept apart. In the
       mirror_segments bench of the CI run of a12c7fd (30 samples) the pair and rotation
       errors are at most 0.072 % at every corner, mostly the mirror's common gain of about
       1.0005, while single assignments reach 1.23 % (equal) and 2.17 % (quarter). The first
       asymmetric pulse after rst_n or halt (quarter output on segment 0) reads at most 1.48 %
       with 10 samples a corner.
     - mirror_pair_error and mirror_rotation_error rows (30 samples, codes 77 and 255, every
       corner); asymmetric_imbalance row (10 samples, both orders); charge_imbalance_swapped
       row; sequencer bench cases with the ratio alternating pulse by pulse and the
       swap_stuck planted fault
   * - 29
     - A watch armed in standby trips with no pulse running, when a host starts the clock
       20 us after reset or stops it between pulses.
     - medium
     - The timing nodes are held reset while busy or rst_n is low. The clock_pause bench starts
       the clock 20 us after reset and pauses it for 101 us in standby between two pulses:
       halt stays low and both pulses run.
     - clock_pause_halt and clock_pause_pulses rows, clock_watch_disarmed row
   * - 31
     - The trip points of the compliance flags on the swept compliance bench (138 to 240 s a
       run) would cost over an hour of CPU time at 60 runs.
     - medium
     - Under signoff every DC point of the whole channel falls back to gmin stepping (a test
       deck took 108 s against 9 s without it), so the compliance_monitor bench is one
       transient that ramps the electrode past each swing edge, 11 to 16 s a run.
     - README bench time table, each configuration's printed wall time
   * - 32
     - With M_dum gated off in the phase, the cathodic current no longer droops where M_dum
       starts to conduct, which is what the cathodic comparator's reference copies. The trip
       bench's ramp ended before the new droop point and could not measure it.
     - low
     - The ramp now runs to 0.4 V. The trip point stays 0.06 to 0.09 V beyond the swing edge
       and now lies about 0.7 V ahead of the droop point, so the flag is early, not late.
     - compliance_swing_margin and compliance_droop_margin rows
   * - 33
     - With M_dum's gate switch in, charge_left at code 255 reads -1.09 pC at ss_cold and
       +1.015 pC at ff_hot. A stacked cascode removes the mirror's gain error (case 22) but
       the output stack, cut between windows, leaks into the electrode and each window
       recharges it from the mirrored current (down to -1.57 pC at 70 C).
     - medium
     - Open. Three mirror variants and a longer window tail are recorded in the design failure
       notes. The single-cascode mirror is kept and the rows are listed unmet.
     - charge_left and charge_left_hot rows, unmet, in signoff/pending
   * - 34
     - busy stays high through the rest, so the watch is armed then too, and a clock stopped
       in the rest trips halt although no switch conducts.
     - low
     - Kept, because a watch disarmed in the rest could not catch a sequencer stuck there.
       A host stops the clock only with busy low, as the datasheet says.
     - clock_pause rows (the clock stops after busy falls)
   * - 35
     - The clock held at 0.846 V after its last edge in a cathodic phase (tt, width 20): halt
       never came and the phase ran on, 5.5 nC after the stall by 22 us. The watch took clk
       through its own inverter, whose threshold the level sat on, so neither timing node ran
       down, while the sequencer read a steady low. The clock_stop bench held at 0.47 of vdd
       gave 4.80 nC in its 12 us window and no halt on the old channel.
     - high
     - clock_receiver, a Schmitt input and a glitch filter, gives clk_int to both the
       sequencer and the watch, so any steady level is a steady logic level for both. The same
       case now gives 1.66 nC and halt 4.14 us after the stall at tt.
     - clock_stop_charge and clock_stop_timeout rows with the clock held at 0.35, 0.47, 0.5 and
       0.65 of vdd (every corner); receiver_rail row (staircase from 0 to vdd and back)
   * - 36
     - One 5 ns clock pulse inside a cathodic phase (tt, width 5) was counted as an edge and
       ended the phase a cycle early. The clock_glitch bench on the old channel gave every
       glitched phase 20 % short (1.6 nC against 2.0 nC), pulses and notches of 5 and 50 ns
       alike, with halt and clip low.
     - medium
     - clk_int takes an input edge only when the level before it lasted the filter time
       (about 0.2 us), so a shorter pulse or notch makes no edge and can only move one edge
       earlier. Each glitched phase now lies within 0.006 % of the clean pulse.
     - clock_glitch_balance, clock_glitch_reference, clock_slow_edges and clock_glitch_halt
       rows; receiver_glitch_edges row (5 to 100 ns glitches early and late in their half
       periods, 45 and 55 % duty, 5 and 50 ns edges)
   * - 37
     - vdd at 1.2 V for 2 us across the anodic start (tt, 2.5 kohm) set clip although the
       current stayed in compliance: the anodic comparator's enables were gated at vdd level.
       The clip bench set clip at tt and ss_cold.
     - low
     - The anodic enables come from their own vcc-level latch, and the tail takes a cascode
       at vcn with the enable above it. halt no longer clears the result of the pulse that it
       ends; only rst_n does.
     - clip_dip_clear, clip_dip_set, channel_clip_set and clip_halt rows; sequencer bench
       cases of halt after a compliance flag
   * - 38
     - The first receiver timed each clk_int edge by a timer ramp. In the whole channel the
       simulator placed those crossings only to within its step, so phases of 5 us varied by
       up to 23 ns, and the watch's halt latch flipped within one step of a few ns as clk_int
       switched, with the clock running (tt).
     - medium
     - Every clk_int edge is taken from an input edge, on the bench's breakpoints, and the
       timers only qualify it. The watch's latch sets through long devices with about 100 fF
       on its node, so it needs about 0.1 us. See the design failure notes.
     - clock_glitch rows; channel_halt, clock_pause_halt, clip_halt rows
   * - 39
     - Under signoff's HSPICE mode every DC point of the whole channel restarted Newton from
       scratch and fell back to gmin stepping: compliance took 299 s and dnl_full 693 s a run
       at tt.
     - medium
     - Each phase of the DC benches solves one seed point and copies its bias nets into
       nodesets (benches/dc_start.inc): 72 s and 100 s, with the same figures.
     - each configuration's printed wall time and .ci/run's CPU time
   * - 40
     - The receiver's own switching costs the whole-channel benches time: a stopped-clock run
       took 74 CPU s against 34 s with a plain buffer in its place (tt, 4775 against 2193
       time points).
     - low
     - KLU for every simulation (10 to 40 % less time, same figures), the stopped-clock runs
       at width 5, and one clip point fewer. What is left is recorded in the README's bench
       time table.
     - .ci/run's printed CPU time
   * - 41
     - The first segmented mirror gave each of its sixteen segment switches its own cascode.
       The idle cascodes doubled the drain area on mi and on the output, and charge_left at
       tt moved from -0.061 to -0.311 pC at code 255 and from -0.184 to -0.365 pC at code 77.
     - low
     - Segment k of either half shares one input and one output cascode, since only one
       switch of each pair conducts. Every conducting cascode still carries a quarter of the
       current, and charge_left came back to -0.004 and -0.131 pC.
     - charge_left rows; quarter_ratio row; mirror_segments bench's quarter_ratio_pct figure
   * - 42
     - Each output switch gate drives a quarter of the old cut switch's gate, so with the old
       drive the output cut opened 0.47 ns early after the anodic window, about 0.1 pC at tt
       and code 255.
     - low
     - The window pull-up of each output gate is L 0.85, which cuts 1.20 ns after the window
       against 1.27 ns before.
     - charge_left rows
   * - 43
     - The asymmetric pulse left +1.478 pC (cathodic first) and +1.301 pC (anodic first) at
       ff_hot and code 255 with 200/1 mirror cascodes. The quarter phase holds the electrode
       about 0.75 V lower than a full phase, and the mirror's gain rises about 0.028 % a volt
       as the electrode falls, so the quarter phase carries about 0.037 % too much.
     - medium
     - The eight shared cascodes are 800/1, so the segment drain follows the electrode by
       7.2 mV over the swing. The asymmetric pulse is then within 0.90 pC at every corner and
       code, and the equal pulse moves by about -0.17 pC at ss_cold. Three other attempts are
       in the design failure notes.
     - charge_left_asymmetric row; charge_left and charge_left_anodic_first rows
   * - 44
     - With the mirror in segments the spread of the single-pulse charge imbalance over 10
       mismatch samples grew from 0.18 to 0.55 % to 0.33 to 0.99 % at tt (0.36 to 1.02 % at
       ss_cold), within the specification's 3 %. Equal total area should give equal sigma,
       and 10 samples do not settle whether it grew.
     - low
     - Both swap states are run, and the pair of pulses cancels the mismatch (at most 0.065 %
       for a swap 0 and swap 1 pair of the same sample at ff_hot).
     - charge_imbalance and charge_imbalance_swapped rows (10 samples, every corner);
       mirror_pair_error row
   * - 45
     - CI with the pulse modes took 4050 s of wall time and 450 CPU minutes on eight cores in
       the CI run of a12c7fd, against our own 30 minutes and 120 CPU minutes. The new rows
       added about 80 CPU minutes, and unchanged benches ran 1.3 to 2 times as long a run as
       on 7d520c1.
     - medium
     - The pair and rotation come from a DC bench (447 CPU s for 180 runs), transients run
       10 mismatch samples a corner, and `make pulse` runs beside `make test`. Both aims stay
       unmet.
     - README bench time table; ci_cpu_minutes and ci_wall_minutes in signoff/pending
   * - 30
     - Two channels on one bias miss 0.1 % crosstalk: with shared vbn and vcn a code step of
       the other channel from 0 to 255 kicks a steady full-scale channel by 24 % and leaves
       1.97 % 1 us later (tt, schematic blocks).
     - medium
     - Each channel has a gate_buffer that copies the unit current into its own reference leg
       and its own vcn stack, and one reference_leg holds the shared vbn: 0.053 to 0.056 %
       at every corner.
     - crosstalk row, every corner
   * - 46
     - The reference current lost with both channels of a pair in a cathodic phase: the
       currents fall with the shared vbn (2.5 to 3.1 % of their level 10 us later) and come
       back when it returns (0.06 to 0.28 % off 10 us after).
     - low
     - None needed: no copy can run away, since every copy follows the shared vbn down.
     - pair_reference_lost row, every corner
   * - 47
     - After a vdd dip to 0.9 V that holds a phase, the current returns with an overshoot that
       decays within about 2 us: 29 % in one channel at code 77 (tt), 81 to 148 % in the
       pair, about 0.05 to 0.2 nC, while the dip itself cut about 1.6 nC.
     - low
     - None yet. The charge is bounded and the return switch clears it after the pulse.
     - pair_dip_current row; dip_overshoot_pct printed by the pair_faults bench
   * - 48
     - Two channels on one bias at code 255, 10 mismatch samples: each channel's full scale
       373.68 to 426.72 uA and the A/B ratio up to 9.39 % off (ss_cold, 6da4bda). ``m=8`` on
       kit devices gave eight copies one device's draw, and each channel's copy rested on a
       1:1 pfet_g5v0d10v5 mirror of 64 um2 a side.
     - medium
     - No ``m=`` is left on a kit device. reference_leg holds one 1225 um2 input segment on
       its own cascode gate, and each gate_buffer two output segments into 16 units: full
       scale 393.3 to 406.8 uA at every corner. The ratio reached 0.95 % on b12be5d and
       1.38 % after the mirror follower moved the draws, so pair_ratio stays unmet.
     - pair_full_scale and pair_ratio rows (10 samples, every corner); pair_ratio in
       signoff/pending
   * - 49
     - Node D's bus in dac_cascode is one 0.4 um met2 bar at up to 400 uA, and one via1 (rated
       0.29 mA) sits at the nd pin.
     - low
     - None yet. The metal holds with 2.8 times margin. The table of high-current nets from
       the GDS comes with the rest of the drawn channel.
     - high_current_nets in signoff/pending
   * - 50
     - The clock receiver made a whole-channel run take 69,046 Newton iterations against
       19,444 with two inverters in its place (3.55 times), most of CI's growth to 450 CPU
       minutes.
     - medium
     - A tri-state output with a keeper, timers precharged by clk_int and one mismatch timer:
       46,866 iterations (2.41 times) on e769884, with every receiver and clock row met at the
       corners run. Two inverters with the cell's 20 fF wire estimate alone take 1.29 times.
       The DC benches simulate the output stage alone, and make pulse runs a 10 us pulse.
     - cost table in the design failure notes; receiver_cost, ci_cpu_minutes and
       ci_wall_minutes in signoff/pending
   * - 51
     - At code 1 the anodic mirror's input cascode on a fixed vcp fell into triode at ff_hot,
       the halves worked 156 mV apart and the charge imbalance was 2.69 %.
     - medium
     - The cascode gates follow the mirror gate through a native follower: drain split at
       most 11.1 mV and gain over codes 1 to 255 within 0.126 %, imbalance at codes 1 and 4
       at most 0.324 % (093e351). charge_left_anodic_first at ff_hot went from 1.195 to
       0.261 pC.
     - mirror_gain_codes, mirror_drain_split and charge_imbalance_low_codes rows, every
       corner; fault mirror_cascode_bias
   * - 52
     - The plan said that 10 pA into elec at 70 C leaves 1 pC over a 100 us phase. It leaves
       1 fC, and one off output cascode alone carries 9.4 pA there.
     - low
     - The budget is 1 nA into elec at 70 C, 0.1 pC a phase.
     - leakage_into_elec in signoff/pending, not built yet
   * - 53
     - The mirror follower's 13 uA sink slews 6,400 um2 of cascode gates at each window start,
       so charge_left at ss_cold, code 255, went from 0.931 to 1.129 pC and the asymmetric
       pulse at ff_hot from 0.902 to 1.013 pC, and standby rose from 11.7 to 29.2 uA.
     - low
     - None yet. A sink at full current only inside the anodic window is the next to try.
     - charge_left, charge_left_anodic_first and charge_left_asymmetric rows, in
       signoff/pending
   * - 54
     - With its copies cascoded at vcp, the pair's channel mirrors took the 0.12 V kick that
       each anodic start gives vcp, and crosstalk read 0.138 %.
     - medium
     - The channel mirrors have their own decoupled cascode gate vcq: 0.067 to 0.074 %.
     - crosstalk row, every corner
   * - 55
     - Each DC operating point of the whole channel took about 65 Newton iterations for latches
       in the switch drive that only set gates to their rails (dnl 18.6 s a run at tt).
     - low
     - The DC linearity and compliance benches simulate the output stage with the switch
       gates from the bench, kept identical to stim_channel by a test: 4.0 s a run, the same
       figures.
     - tests/test_output_stage.py; dnl, dnl_full and compliance benches
