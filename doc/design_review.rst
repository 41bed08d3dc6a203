Design review
=============

The plan was reviewed before any circuit work by reading it against the specification. Each
finding below came with a worked failing case. The plan was changed as listed and no limit was
eased. A second reading of the revised plan gave cases 11 to 14, which were each checked with
the shortest simulation that shows them (one bench at tt, with the fix taken out of a scratch
copy). Figures without a named run come from the CI run of commit bb4b5de, on the schematic.

A review of the circuit as built gave cases 15 to 17. Cases 18 to 20 were found while mending
15 and drawing the array. Case 21 comes from the corner crossings (see Corner crossings) and
case 22 from the third attempt to mend it.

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
       Every other row held at all nine crossings (see Corner crossings). At 70 C and the bottom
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
