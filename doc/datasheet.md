# maastim datasheet

maastim is one biphasic current-stimulator channel for an implantable vestibular prosthesis, in SKY130 at transistor level. It sinks and then sources a programmed current of up to 400 uA through an electrode, as a cathodic phase, an interphase gap and an anodic phase of equal width, from a 4.5 to 5.5 V compliance supply. An 8-bit binary current DAC of 255 matched nfet_01v8 units sets the amplitude. Between pulses the DAC current flows into a low-voltage dummy load (partial current steering), so the array and its cascodes stay biased and each phase starts without a charge-up transient. A small SystemVerilog sequencer on sky130_fd_sc_hd times the pulse from a 1 MHz clock.

## Features

- 8-bit amplitude, 1.5686 uA per LSB, 400 uA full scale, untrimmed
- Cathodic and anodic phases of 1 to 255 clock cycles each, with a gap of 1 to 255 cycles
- Cathodic-first or anodic-first pulses, with equal phases or an asymmetric pulse whose anodic phase runs at a quarter of the current for four times as long
- Segmented anodic mirror whose halves trade roles pulse by pulse, so its mismatch cancels over a pair of pulses and, in the quarter phase, over a rotation of eight
- Compliance of vcc/2 +- 1.05 V at 4.5 V, with the output current within 1 % of its mid-rail value over that swing
- Each phase edge settled to 1 % of full scale within 1 us
- Partial current steering: the array never switches off, so each phase starts without a charge-up transient
- Return switch of about 10 kohm from the electrode to its return in standby, to drain the blocking capacitor between pulses
- Supply guard for either power-up order
- Clock watch: a clock lost in a pulse stops it within about 4.5 us (halt), with the return switch closed
- One pulse per rising edge of start, each followed by a rest as long as itself with the return switch closed
- Compliance flag (clip) for a pulse whose output left the compliance range in either phase
- The dummy path is gated off in a phase, so a shorted electrode pin sources no current
- Drawn common-centroid DAC array, checked by DRC and LVS and simulated extracted
- Behavioural Verilog-A model for long records, with its parameters taken from block simulations at each corner

## Block diagram

```
            iref (12.549 uA into the pin, pin at vbn)
              |
   +----------v---------+ vbn vcn   +----------------+         +-------------------+
   | bias               |---------->| dac_array      |   vcp   | anodic_mirror     |
   | vcn vdum vcp from  |           | 255 + 8 units  |  +----->| 8 segments, PMOS  |--+
   | unit-current copies|-----------------------------+        | output cut, parked|  |
   +---------+----------+           +-------+--------+        +---------^---------+  |
             | vdum                   d0..d7, dref                       | mi         |
   +---------v--------+              +-------v--------+                  |            |
   | dummy_gate       |  code[7:0]-->| dac_cascode    |  node D  +-------+-------+    |
   | vdum or vss      |              | code switches, +--------->| steer         |    |
   +---------+--------+              | group cascodes |          | M_dum (gated) +----+--> elec
             +---------------------->+----------------+          | M_cat  M_ano  |    |
                                                                 | LVT dummy     |  return_switch
   clk rst_n start width gap   cat_en ano_en ret_en              +----^------^---+    |
   +-----------------+ -----> +------------+ ---> +---------------+   |      |       +--> ret
   | phase_sequencer |        | nonoverlap |      | level_shifter |---+------+ 0 / vcc
   +--^-----^---^----+        +------------+      | x4 + guard    |
      |     |   |                                 +---------------+
      | halt|   | over_cat, over_ano    +--------------------+
      |     |   +-----------------------| compliance_monitor | <-- node D, elec
      |  +--+----------+                +--------------------+
      |  | clock_watch | <-- clk, rst_n, busy
      |  +-------------+
   clip, busy, halt out
```

The reference current enters the unit gate (vbn) through a low-voltage cascode diode of eight reference units, so each array unit carries iref/8. The code bits switch the eight binary groups directly. Their g5v0d10v5 cascodes keep every array drain near 0.55 V and join on node D. In standby node D feeds the dummy side (M_dum, gate at vdum, into a pfet_01v8_lvt diode at vdd). In the cathodic phase M_cat connects node D to the electrode, which then supplies the DAC current and turns M_dum off, and once M_cat conducts the dummy_gate block pulls M_dum's gate to vss until just before M_cat opens. In the anodic phase M_ano connects node D to the input of a cascoded PMOS mirror at vcc, whose output sources the same current into the electrode, or a quarter of it in the asymmetric pulse (see Pulse modes).

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | logic, array, dummy load |
| vcc | supply | 4.5 to 5.5 V | compliance, bias stacks, steering gates, anodic mirror |
| vss | ground | | |
| iref | analog in | 0.7 to 1.1 V | 12.549 uA into the pin (eight units) |
| code[7:0] | in | vdd | amplitude, binary |
| clk | in | vdd | 1 MHz, 45 to 55 % duty, edges up to 50 ns, through the clock receiver |
| rst_n | in | vdd | asynchronous reset to standby |
| start | in | vdd | a rising edge sampled on a rising clock edge in standby latches width and gap and starts one pulse; ignored while busy |
| width[7:0] | in | vdd | phase width in clock cycles, 0 is taken as 1 |
| gap[7:0] | in | vdd | interphase gap in clock cycles, 0 is taken as 1 |
| polarity | in | vdd | 0 cathodic phase first, 1 anodic phase first; latched with start |
| ratio | in | vdd | 0 equal phases, 1 asymmetric pulse (quarter-current anodic phase of 4 times width cycles); latched with start |
| busy | out | vdd | high from the accepted start to the end of the rest after the pulse |
| halt | out | vdd | the clock stopped for about 4.5 us while busy (4.1 to 4.9 us over the corners); both steering switches off and the return switch closed until rst_n |
| clip | out | vdd | the last pulse left compliance in either phase; held from the end of that pulse to the next accepted start; with halt, the result of the pulse that halt ended, until rst_n |
| elec | analog out | 0 to vcc | electrode |
| ret | analog | vcc/2 | electrode return, tied to elec through about 10 kohm in standby |

## One pulse

The sequencer accepts a rising edge of start on a rising clock edge in standby. It then waits three lead-in cycles, so the bias can settle from a code changed with start, and runs width cycles cathodic, gap cycles of interphase gap, width cycles anodic and one tail cycle. It then rests with the return switch closed for as many cycles as the pulse took (2 times width plus gap plus 4), with busy still high, and takes no start until the rest is over. The example has width 3 and gap 2, so the pulse and its rest take 12 cycles each.

```
cycle      0   1   2   3   4   5   6   7   8   9  10  11  12  13 .. 24  25
clk       _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ .. _|‾|_|‾|_
start     ‾‾‾‾|___________________________________________________ .. _________
busy      ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ .. ‾‾‾‾|_____
ret_en    ‾‾‾‾|_______________________________________________|‾‾‾‾‾ .. ‾‾‾‾‾‾‾‾‾‾
cat_en    ________________|‾‾‾‾‾‾‾‾‾‾‾|_______________________________ .. __________
ano_en    ____________________________________|‾‾‾‾‾‾‾‾‾‾‾|_________ .. __________
clip      ‾‾‾‾|_______________________________________________|‾‾‾‾‾ .. ‾‾‾‾‾‾‾‾‾‾  (if a flag was seen)
state      standby| lead-in   | cathodic  |  gap  |  anodic   |tail| rest .. |standby
```

The compliance comparators are sampled at every clock edge inside their own phase, through one flop each. clip shows the result from the end of the tail cycle and is cleared by the next accepted start. A pulse that halt ends shows what its samples found so far at once, with halt, and rst_n clears both.

Between the sequencer and the switches, the nonoverlap block keeps the steering switches apart and the return switch off around every phase. Both steering switches wait on the same slow stage, so they conduct equally long, the anodic mirror's output cut closes before M_ano turns on and opens shortly after it turns off, and the return switch closes only after the channel has been quiet for a while. The level shifters take each drive to 0/vcc.

## Pulse modes

Two pins, latched with start like width and gap, choose the pulse's shape. polarity puts the anodic phase first. ratio makes the anodic phase an asymmetric one: it runs at a quarter of the DAC current for four times width cycles, so both phases still carry the same charge. In the cathodic-first order the quarter phase trails, the classic charge-balanced asymmetric pulse, and in the anodic-first order it leads as a long low pre-pulse. The code pins stay wired to the DAC, and the quarter comes from the anodic mirror alone. The rest after a pulse is as long as the pulse, 5 times width plus gap plus 4 cycles with the quarter phase. Mode pins that change or glitch during a pulse change nothing until the next accepted start.

![Pulse shapes](pulse_modes.png)

| polarity | ratio | Order | Anodic phase |
|---|---|---|---|
| 0 | 0 | cathodic, gap, anodic | width cycles at the code's current |
| 1 | 0 | anodic, gap, cathodic | width cycles at the code's current |
| 0 | 1 | cathodic, gap, anodic | 4 times width cycles at a quarter of the current |
| 1 | 1 | anodic, gap, cathodic | 4 times width cycles at a quarter of the current |

The anodic mirror is built of eight equal segments (175/2 each) in two halves of four. Each segment's drain has a switch to the input side and one to the output side, under cascodes that every conducting segment shares with one other. One half always forms the input, so the mirror input always holds four segments at a quarter of the current each. The other half is the output of an equal phase, and one of its segments alone gives the quarter phase. Every conducting segment and cascode therefore carries a quarter of the current in every mode, which keeps the quarter ratio free of a systematic error from the cascodes' operating points.

The sequencer trades the halves from one pulse to the next, so the mirror's mismatch changes sign and a pair of equal pulses leaves only a second-order residue (mirror_pair_error row, at most 0.3 % with 30 mismatch samples at every corner). In the quarter phase the output segment also steps through its half, so eight quarter pulses use every segment once (mirror_rotation_error row, at most 0.5 %). Each ratio keeps its own toggle and count, so a host that alternates the ratio still gets both cancellations. A single pulse stays within the specification's 3 % in either half (charge_imbalance and charge_imbalance_swapped rows), and so does the first asymmetric pulse after rst_n or halt (asymmetric_imbalance row); no row covers the other seven output segments. After rst_n or halt the next pulse of each ratio starts with half A as the input and segment 0 as the quarter output.

## Application notes

**Reference current.** Feed 12.549 uA into iref from a high-impedance source (the benches use 100 Mohm and 5 pF beside an ideal source). The pin sits at vbn, between 0.7 and 1.1 V over the corners, so a source from vdd has enough headroom. Full scale follows iref: every figure in this datasheet is at 12.549 uA, untrimmed.

**Electrode.** The benches load elec with a 10 ohm sense resistor, a 1 uF blocking capacitor and 2.5 kohm in series, returning to a supply at vcc/2 on ret. Full scale then swings elec about 1.05 V either way, which is the compliance range that the output flatness row holds. The return switch ties elec to ret in standby, so the charge that a pulse leaves on the blocking capacitor drains between pulses.

**Supply order.** Either supply may come up first. Until vdd passes about 1.2 V the supply guard holds all four level shifters low, so both steering switches and the return switch stay off and the mirror's output is cut. The startup row holds the electrode current during either power-up order at both compliance extremes.

**Code during a pulse.** The code pins switch the array directly and are not latched. Change the code only in standby, at the latest together with start: the three lead-in cycles give the bias time to settle (the code_step_settling row). A code changed during a phase changes the current in that phase at once, and the two phases then no longer carry equal charge.

**Clock input.** clk goes through the clock receiver, whose output clk_int is the only clock of the sequencer and of the clock watch. Its Schmitt input switches at about 0.61 and 0.36 of vdd (1.095 and 0.645 V at tt, with 0.45 V of hysteresis, in the clock_receiver bench of the CI run named under Electrical characteristics), so a pin held at any steady level gives a steady logic level, and it draws under 1 uA with the pin at either rail. clk_int takes each clk edge a few ns late (receiver_delay rows), but only when the level before that edge lasted the filter time, about 0.2 us at tt (a unit current into about 340 fF, read near 1 V). A high pulse or a low notch shorter than 100 ns therefore makes no clk_int edge. Such a glitch coming after the filter time can move the next clk_int edge earlier, to the glitch, which changes no count. A pin that stays at a level other than clk_int's for about 2 us brings clk_int to that level (a tenth of the unit current into a third timer), which also sets it at power-up and after a glitch on a stopped clock.

**What still moves a phase by one cycle.** A missing clock edge, a glitch longer than the filter time, or a glitch of width w that starts a time t after a clock edge with t shorter than the filter time T and leaves less than T of the half period after it (t + w + T over about 0.45 us), adds or drops one clock cycle. The phase is then one cycle long or short at the programmed current, which at full scale is 0.4 nC (0.4 mV on 1 uF), and the return switch clears it after the pulse. Neither halt nor clip reports it.

**Clock and halt.** The clock watch is armed while busy is high and rst_n is high. The host may stop the clock or start it late whenever busy is low, and must keep it running while busy is high, the rest included: a clock that stops for about 4.5 us while busy (4.1 to 4.9 us over the corners, clock_stop_timeout row), low, high or held at any level between, asserts halt, which resets the sequencer (both steering switches off, the return switch closed) and holds until rst_n is pulsed low. halt sets about 0.1 us after the watch's timeout. At full scale a stopped clock delivers under 2 nC after its last edge (clock_stop_charge row).

**Compliance flag.** clip reports that a pulse left the compliance range, for example a load above about 3 kohm at full scale. The comparators trip beyond the specified swing of vcc/2 +- 1.05 V and before the phase current has fallen by 1 %. A host should lower the amplitude or check the electrode when clip is set, because such a pulse is no longer charge balanced. A sag of vdd to 1.2 V for 2 us across the start of the anodic phase leaves clip clear for a pulse within compliance and set for one outside it (clip_dip_clear and clip_dip_set rows).

**Electrode pin short.** With the pin held at 0 V in a cathodic phase the dummy path is gated off, and the pin sources no more than a few nanoamps (pin_short_sourced row).

## Electrical characteristics

Conditions: code 255 unless a row says otherwise, the bench iref source above, the electrode held at vcc/2 or loaded as above. Corners are tt (1.8 V, 27 C, vcc 5.0 V), ss_cold (ss, 1.62 V, 0 C, vcc 4.5 V, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, vcc 5.5 V, resistors and capacitors low), with vcc or the temperature moved where a row's `at` says so (shown in the Where column). Mismatch samples use signoff's fixed seeds.

<!-- begin generated tables -->
<!-- generated by scripts/datasheet_tables.py from the CI run of commit 3a52169; do not edit -->

Figures from the CI run of commit 3a52169 (values.csv of `signoff run signoff/maastim.toml`). Worst is the figure nearest its limit over the corners, `at` points and mismatch samples that the row runs. Typical is the range at tt over both phases and `at` points, on nominal devices where the row has them. Rows of a command that simulates no corner (sequencer, flow) show tt.

| Characteristic | Limit | Typical | Worst | Where | Unit | Netlist | Status |
|---|---|---|---|---|---|---|---|
| \|DNL\| over all codes, both phases, 4.5 V compliance, every mismatch sample | at most 0.8 | 0.06568 to 0.268 (samples) | 0.2775 | ss_cold vcc=4.5 sample 16 | LSB | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, dummy_gate and return_switch schematic | met |
| Electrode current at code 255, both phases, output at mid-rail, extracted array | 380 to 420 | 399.8 to 399.9 | 399.8 | ss_cold | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Current change over mid-rail +-1.05 V, code 255, both phases, 4.5 V compliance | at most 1 | 0.005892 to 0.03361 | 0.038 | ff_hot vcc=4.5 | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, dummy_gate and return_switch schematic | met |
| Sense-resistor current within 1% of the full-scale step after each of the four phase edges, code 255, both compliance extremes | at most 1 | 0.03282 to 0.0955 | 0.1398 | ff_hot vcc=4.5 | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Cathodic against anodic charge, 120 uA, 100 us phases, 10 us gap, with mismatch | at most 3 | 0.01644 to 1.144 (samples) | 1.205 | ss_cold sample 3 | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Supply current at code 0 in standby, VDD plus VCC | at most 40 | 29.22 | 29.22 | tt | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Full-scale current of the Verilog-A model against the transistors, same corner | at most 1 | 3.715e-06 to 0.0001262 | 0.0009018 | ss_cold | % | model against the transistors (extracted dac_array, dac_cascode, bias, steer and anodic_mirror, other blocks schematic) | met |
| Whole channel, each phase's charge against the programmed charge, typical corner | at most 3 | 0.04646 to 0.05687 | 0.05687 | tt | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Whole channel, each phase's charge against the programmed charge, every corner | at most 6 | 0.04646 to 0.05687 | 0.06539 | ss_cold | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Peak electrode current while either supply comes up first, code 255, in reset, both compliance extremes | at most 4 | 1.102 to 1.818 | 2.011 | ss_cold vcc=5.5 | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Mismatches of the sequencer RTL against its reference model in Icarus | at most 0 | 0 | 0 | tt |  | RTL in Icarus | met |
| Unknown output bits after reset in Icarus | at most 0 | 0 | 0 | tt |  | RTL in Icarus | met |
| Worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 598.4 | 598.4 | tt | ns | routed sequencer | met |
| Worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 0.1261 | 0.1261 | tt | ns | routed sequencer | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 | 0 | tt |  | routed sequencer | met |
| \|INL\| against the end-point line, both phases, typical | at most 1 | 0.0002781 to 0.01411 | 0.01411 | tt | LSB | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, dummy_gate and return_switch schematic | stretch, met |
| Node D above the highest array drain in standby, code 255 | at least 0.2 | 0.2706 | 0.257 | ss_cold | V | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Highest vbn while either supply comes up first with iref on, both compliance extremes | at most 1.95 | 1.049 to 1.051 | 1.074 | ss_cold vcc=4.5 | V | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Sense-resistor current settled after a code step from 0 to 255 made with start, whole channel | at most 1 | 0.03305 to 0.08809 | 0.122 | ff_hot | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| DNL of every step of a full code sweep against the DNL that the carry codes give for its carry | at most 0.1 | 3.472e-06 to 0.0009124 | 0.0009124 | tt | LSB | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, dummy_gate and return_switch schematic | met |
| Blocking-capacitor drift over the last period of eight pulses at 250 pulses/s, code 255, anodic phase 1.5 % short | at most 0.2 | 0.07898 | 0.1071 | ss_cold | mV | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Charge left on a 1 uF blocking capacitor by one pulse, 10 us phases, 2 us gap, return switch open, nominal devices | at most 1 | 0.1117 to 0.4366 | 1.126 | ss_cold code=255 | pC | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | unmet |
| Charge left by one pulse as in charge_left, code 255, at 70 C (from ss_cold this is the slow-hot crossing) | at most 1 | 0.1245 | 0.9636 | ss_cold code=255 temp=70 | pC | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Anodic mirror gain averaged over the two halves as input (a pair of equal pulses), against 1, mirror alone at DC with mismatch | at most 0.3 | 0.03346 to 0.05663 (samples) | 0.07287 | ff_hot code=77 sample 15 | % | extracted bias, dac_array, dac_cascode and anodic_mirror | met |
| Quarter-mode mirror gain averaged over the eight output segments (a rotation of eight quarter pulses), against 0.25, mirror alone at DC with mismatch | at most 0.5 | 0.03351 to 0.05679 (samples) | 0.07307 | ff_hot code=77 sample 15 | % | extracted bias, dac_array, dac_cascode and anodic_mirror | met |
| Cathodic against anodic charge as in the charge_imbalance row, with half B of the anodic mirror as its input | at most 3 | 0.04821 to 1.217 (samples) | 1.26 | ss_cold swap=1 sample 3 | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Anodic mirror gain (output over input current) at codes 1, 4, 77 and 255, spread of the four against the smallest, DAC, steering pair and mirror at DC, output at vcc/2, nominal devices | at most 0.3 | 0.08666 | 0.1256 | ff_hot | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror | met |
| Largest difference between the input and output halves' mean segment drain voltage over codes 1, 4, 77 and 255, as in mirror_gain_codes | at most 20 | 7.542 | 11.12 | ff_hot | mV | extracted bias, dac_array, dac_cascode, steer and anodic_mirror | met |
| Cathodic against anodic charge as in the charge_imbalance row at codes 1 and 4, charge from the integral of the sense current, nominal devices | at most 1 | 0.06145 to 0.1452 | 0.3242 | ff_hot code=1 | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Cathodic full-scale current of the Verilog-A model fitted to the block benches at the corner, code 255, output at mid-rail | 380 to 420 | 399.8 | 399.8 | ss_cold | uA | model | met |
| Anodic full-scale current of the Verilog-A model fitted to the block benches at the corner, code 255, output at mid-rail | 380 to 420 | 399.9 | 399.9 | ss_cold | uA | model | met |
| Two channels on one bias: A's largest current error in a steady full-scale cathodic phase, from 1 us after each edge of B (full-scale pulse, code stepped 0 to 255 with its start and back) | at most 0.1 | 0.07142 | 0.07549 | ff_hot | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Two channels on one bias in the same phases at codes 255 and 128, cathodic against anodic charge through the common return point | at most 3 | 0.01761 | 0.02293 | ss_cold | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Two channels on one bias, both cathodic (codes 255 and 128): largest current from 10 us after the reference current is lost, against each one's level before | at most 5 | 2.185 | 2.283 | ff_hot | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Two channels on one bias, both cathodic: largest electrode current while vdd is dipped to 0.9 V | at most 1 | 0.2326 | 0.2326 | tt | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Two channels on one bias at code 255, electrodes at mid-rail: each channel's full-scale current in each phase, DC, with mismatch | 380 to 420 | 393.9 to 405 (samples) | 406.8 | ff_hot sample 5 | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, reference_leg, gate_buffer and dummy_gate schematic | met |
| Two channels on one bias at code 255, electrodes at mid-rail: A against B full-scale current in each phase, DC, with mismatch | at most 1 | 0.002206 to 1.326 (samples) | 1.382 | ss_cold sample 9 | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, reference_leg, gate_buffer and dummy_gate schematic | unmet |
| segment_select alone: switch gates at the wrong level over all 16 settings of swap, quarter and rot, window shut and open | at most 0 | 0 | 0 | tt |  | supply_guard and segment_select alone, schematic | met |
| segment_select alone: output switch gates left conducting while vdd is dipped to 0.9 V with the window open | at most 0 | 0 | 0 | tt |  | supply_guard and segment_select alone, schematic | met |
| Sense-resistor current settled at the four edges of a pulse with the anodic phase first, code 255 | at most 1 | 0.03286 to 0.09531 | 0.1397 | ff_hot polarity=1 vcc=4.5 | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Charge left by one pulse as in charge_left with the anodic phase first | at most 1 | 0.06423 to 0.445 | 1.164 | ss_cold code=255 polarity=1 | pC | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | unmet |
| Charge left by one asymmetric pulse, 10 us full cathodic phase, 2 us gap and a 40 us quarter anodic phase, either order, return switch open, nominal devices | at most 1 | 0.2878 to 0.5447 | 1.012 | ff_hot code=255 polarity=0 ratio=1 | pC | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | unmet |
| Settled quarter anodic current against the full cathodic current of the asymmetric pulse, against 0.25, nominal devices | at most 1 | 0.02463 to 0.02903 | 0.04503 | ff_hot code=255 polarity=0 | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Cathodic against anodic charge of the first asymmetric pulse after rst_n or halt (half A as input, quarter output on segment 0, as the bench sets them), code 77, 25 us full cathodic phase, 10 us gap, 100 us quarter anodic phase, either order, with mismatch | at most 3 | 0.1755 to 1.494 (samples) | 1.562 | ss_cold code=77 polarity=0 sample 5 | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Quarter-phase anodic current of the Verilog-A model against the transistor channel with quarter set, code 255, output at mid-rail | at most 1 | 0.0001204 | 0.0009068 | ss_cold | % | model against the transistors (extracted dac_array, dac_cascode, bias, steer and anodic_mirror, other blocks schematic) | met |
| Largest difference between the model's and the transistor channel's current over the swing vcc/2 -+ 1.05 V, each phase, code 255, in percent of the mid-rail current | at most 0.2 | 0.02401 | 0.108 | ff_hot | % | model against the transistors (extracted dac_array, dac_cascode, bias, steer and anodic_mirror, other blocks schematic) | met |
| The model's cathodic 1 % droop point against the transistor channel's, code 255 | -10 to 10 | -0.2969 | -0.648 | ss_cold | mV | model against the transistors (extracted dac_array, dac_cascode, bias, steer and anodic_mirror, other blocks schematic) | met |
| The model's anodic 1 % droop point against the transistor channel's, code 255 | -10 to 10 | -0.5813 | -0.6043 | ff_hot | mV | model against the transistors (extracted dac_array, dac_cascode, bias, steer and anodic_mirror, other blocks schematic) | met |
| Charge delivered after the last clock edge when the clock stops in a phase, cathodic and anodic, stuck low and high, and held at 0.35, 0.47, 0.5 and 0.65 of vdd in a cathodic phase, code 255, whole channel | at most 4 | 1.663 to 1.899 | 1.981 | ss_cold stop_case=0 | nC | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Time from the last clock edge to halt, the eight stops of clock_stop_charge | 2 to 10 | 4.141 to 4.731 | 4.141 | tt stop_case=6 | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| halt after a clock that starts 20 us after reset and a 101 us clock pause in standby between two pulses | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Pulses delivered in the clock_pause_halt run, one before and one after the pause | 2 to 2 | 2 | 2 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Watch alone: time from the last clock edge to halt with the clock stopped low | 2 to 10 | 4.724 | 4.724 | tt | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Watch alone: time from the last clock edge to halt with the clock stopped high | 2 to 10 | 4.646 | 4.644 | ff_hot | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| halt on the watch alone with a 1 MHz clock of 45 % and of 55 % duty while armed | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| As clock_watch_no_trip, 55 % duty | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| halt on the watch alone with busy low and the clock stopped for 20 us | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| halt on the watch alone after rst_n has cleared a trip | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| halt on the watch alone while the supplies ramp with rst_n low | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| vdd current of the watch alone while armed with the clock running | at most 1 | 0.1722 | 0.4409 | ff_hot | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Clock receiver alone: clk_int from the nearest rail at the end of every step of a staircase from 0 to vdd and back, in percent of vdd | at most 10 | 0.000293 | 0.02219 | ff_hot | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| vdd current of the clock receiver alone with its input held at 0 V, before and after the staircase | at most 1 | 0.0009922 to 0.0009954 | 0.08301 | ff_hot | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| As receiver_current, input held at vdd | at most 1 | 0.0005133 | 0.04153 | ff_hot | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| clk_int edges missing, extra or of the wrong sense against the clean 1 MHz clock: 5, 50 and 100 ns pulses and notches early and late in their half periods, then 45 and 55 % duty with 5 and 50 ns edges | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Clock receiver alone: delay from each rising clock edge that it takes to the rising edge of clk_int, shortest and longest | at most 0.02 | 0.002241 to 0.00986 | 0.01297 | ss_cold | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| As receiver_delay, falling edges | at most 0.02 | 0.002375 to 0.01215 | 0.01562 | ss_cold | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| halt during the whole-channel pulse with the 1 MHz clock | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| clip after the whole-channel pulse into the 2.5 kohm electrode | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| clip after the whole-channel pulse into the 2.5 kohm electrode, width 5, gap 2, with vdd at 1.2 V from 0.5 us before the anodic phase to 1.5 us into it | at most 0 | 0 | 0 | tt dip=1 r_tissue=2500 |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| clip after the pulse and vdd dip of clip_dip_clear with the electrode's 2.5 kohm raised to 5 kohm | at least 1 | 1 | 1 | tt dip=1 r_tissue=5000 |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| clip after a short whole-channel pulse (width 5) with the electrode's 2.5 kohm raised to 5 kohm | at least 1 | 1 | 1 | tt dip=0 r_tissue=5000 |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| halt during the pulses of clip_dip_clear and clip_dip_set | at most 0 | 0 | 0 | tt dip=1 r_tissue=2500 |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| halt during the pulse of channel_clip_set | at most 0 | 0 | 0 | tt dip=0 r_tissue=5000 |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Cathodic against anodic charge of each pulse of a whole-channel run (code 255, width 5) whose phases carry 5 and 50 ns clock pulses and notches, early and late in their half periods | at most 0.1 | 0.01538 to 0.03184 | 0.05261 | ss_cold | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Each glitched phase of the clock_glitch_balance run against the same phase of its clean pulse | at most 0.1 | 0.007702 to 0.02104 | 0.0289 | ss_cold | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Each phase of a pulse on a clock with 50 ns edges against the same phase on 5 ns edges, in the clock_glitch_balance run | at most 0.1 | 2.969e-05 to 0.01649 | 0.01649 | tt | % | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| halt during the clock_glitch_balance run | at most 0 | 0 | 0 | tt |  | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic, sequencer RTL | met |
| Compliance flag's trip point beyond the specified swing edge (vcc/2 -+ 1.05 V), each phase, code 255, with mismatch | at least 0 | 0.05516 to 1.012 (samples) | 0.04004 | ss_cold vcc=4.5 sample 6 | V | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Compliance flag's trip point ahead of the point where the phase current has fallen by 1 %, each phase, code 255, with mismatch | at least 0 | 0.1282 to 0.7168 (samples) | 0.08928 | ss_cold vcc=5.5 sample 8 | V | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Time for each compliance flag to settle after its phase starts, in and out of compliance; the sequencer samples 1 us after | at most 0.5 | 0 to 0.3176 | 0.3282 | ss_cold vcc=4.5 | us | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Current sourced out of the electrode pin held at 0 V in a cathodic phase, code 255 | at most 10 | 0.0001877 | 0.003245 | ff_hot | uA | extracted bias, dac_array, dac_cascode, steer and anodic_mirror, other blocks schematic | met |
| Mismatches of the routed sequencer netlist against the testbench's reference model in Icarus | at most 0 | 0 | 0 | tt |  | routed netlist in Icarus | met |
| Unknown output bits of the routed sequencer netlist after reset in Icarus | at most 0 | 0 | 0 | tt |  | routed netlist in Icarus | met |

### Supply currents

Mean supply currents of the channel bench (code 255, 100 us phases, 10 us gap) in the CI run of commit 3a52169, read from its figures at each corner.

| Corner | Phase | From vdd (uA) | From vcc (uA) |
|---|---|---|---|
| tt | standby | 402.6 | 29.31 |
| tt | cathodic | 3.232 | 29.82 |
| tt | gap | 401.9 | 29.21 |
| tt | anodic | 2.892 | 826.3 |
| ss_cold | standby | 402.2 | 30.38 |
| ss_cold | cathodic | 2.719 | 30.93 |
| ss_cold | gap | 401.4 | 30.31 |
| ss_cold | anodic | 2.368 | 827.2 |
| ff_hot | standby | 404.2 | 28.55 |
| ff_hot | cathodic | 5.058 | 29.05 |
| ff_hot | gap | 403.6 | 28.44 |
| ff_hot | anodic | 4.626 | 825.7 |
<!-- end generated tables -->

## Corner crossings

Outside CI, the channel's rows of commit 0563874 were run once at nine crossings of the specification's ranges (ss hot, ff cold, ff hot at low supply, both process skews hot and cold, and the resistor and capacitor extremes against the process), on nominal devices with dac_array extracted and every other block from its schematic (`make crossings`, recorded in [Corner crossings](crossings.md)). In that run charge_left, a row of our own with a 1 pC aim, missed at code 255 at ff_hot_rc_high (1.028 pC), ss_cold_rc_low (1.093 pC) and sf_cold (1.119 pC), channel_clip_clear failed at fs_cold, where the anodic compliance flag, before its comparator was mended, set clip with the 2.5 kohm electrode, and compliance_swing_margin and compliance_droop_margin gave no figure at any of the nine crossings. The mended comparator (commit 8eb9d0e, a schematic) was then run on the compliance_monitor bench at fs_cold, sf_cold, fs_hot, ss_hot and sf_hot (vdd 1.62 V) and ff_cold (vdd 1.98 V), each at vcc 4.5 and 5.5 V, and on the channel bench at fs_cold, with the results in the design failure notes (Anodic compliance flag high at mid-rail at the fs, 0 C crossing); no crossing run of the comparator as changed in commit 48eee36, or of the channel with its pulse modes and five drawn blocks, is recorded.

## Linearity over mismatch

The full 256-code linearity over 100 mismatch samples at each corner comes from the model, fed with each sample's group currents from the transistor-level dnl bench. The record is in [Linearity over mismatch](linearity.md).

## Curves

The curves are drawn by scripts/plot_datasheet.py from the typical-corner runs of the same CI run as the tables (each title names it).

![One pulse at tt](pulse.png)

![DNL and INL against code at tt](dnl_inl.png)

![DNL and INL of every code over 100 mismatch samples a corner, with the worst sample, from the model](linearity.png)

The second linearity plot is drawn by scripts/linearity.py from the model fitted to each sample of the dnl bench (make linearity, simulations at commit a2d6089).

![Output current against electrode voltage](compliance.png)

![Cathodic rising edge](settling_edge.png)

## Layout

Five blocks are drawn in Magic, each by a short script of its own in layout/ from the kit's device generators with straight metal: dac_array, dac_cascode, bias, steer and anodic_mirror. Each has its own configuration of kind analog in signoff/ (KLayout and Magic DRC, netgen LVS, capacitance extraction, one row on the block alone and a planted layout fault that LVS must catch), and every channel bench simulates all five extracted, with the other blocks from their schematics.

The DAC array is drawn in common centroid, with a ring of dummy units. The map shows where each group's units sit.

![dac_array as drawn, with its group map](dac_array_layout.png)

The anodic mirror's sixteen segment halves sit in one row, each segment's two halves mirror-symmetric about the centre so that every segment alone (the quarter phase's output) has its centroid there, with a dummy segment at each end, the segment switches beside them and the cascodes outside. One nwell at vcc holds the PMOS, and the keep-alive pair sits in the substrate below it. The cascode-gate follower's pfet copy of the vcp diode sits at the right end of the row, outside the symmetric part, and its three NMOS sit inside the keep-alive's tap ring.

![anodic_mirror as drawn](anodic_mirror_layout.png)

The bias block's devices stand in five columns, one current branch each, with the unit copies drawn as the array's own unit cell, beside a grid of MIM plates whose count per net is set at the top of its script.

![bias as drawn](bias_layout.png)

The DAC cascodes stand side by side with each group's code switch next to its cascode, node D on one straight bus under every group, and the reference leg drawn as a group of eight.

![dac_cascode as drawn](dac_cascode_layout.png)

The steering pair has M_cat and M_ano mirrored about one node D line, M_dum above them and the LVT dummy load in its own nwell at the top.

![steer as drawn](steer_layout.png)

<!-- begin layout areas -->
<!-- generated by scripts/plot_blocks.py from the GDS that make layout writes; do not edit -->

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| dac_array | 118.9 | 99.7 | 11853 |
| anodic_mirror | 201.9 | 259.2 | 52338 |
| bias | 188.9 | 166.2 | 31400 |
| dac_cascode | 88.9 | 40.7 | 3614 |
| steer | 11.6 | 113.2 | 1307 |
<!-- end layout areas -->

The pictures and the area table are made from the GDS by `make layout-plot` (scripts/plot_layout.py and scripts/plot_blocks.py).

The sequencer is synthesised and routed by the PDK's stock OpenROAD flow on sky130_fd_sc_hd (flow/).

![The routed sequencer](sequencer_layout.png)

## Known limitations

The charge that one pulse leaves on the blocking capacitor is just outside our own 1 pC aim for a full-scale pulse with equal phases at ss_cold, in either order, and for the asymmetric pulse at ff_hot (charge_left, charge_left_anodic_first and charge_left_asymmetric rows, figures in the table above; 1 pC is 0.025 % of a full-scale 10 us phase). The anodic mirror's cascode-gate follower, which keeps the mirror's gain the same at every code, slews its gates at each window start, and that moved these figures out by 0.1 to 0.2 pC. In stim_pair the two channels' anodic currents can differ by more than 1 % (pair_ratio row), set by each channel's own anodic mirror. These rows are listed as unmet, and the attempts to close them are in the design failure notes.

A clock stopped during the rest after a pulse asserts halt although no switch conducts, because busy is still high. rst_n clears it.
