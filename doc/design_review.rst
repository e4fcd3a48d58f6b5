Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Each finding below was worked through as a concrete case, the plan was changed, and the table
names the bench or test in this project that shows the fault is gone. A second reading of the
plan found two more cases (R1 and R2), and a reading of the first cut on transistors, with the
netlists, benches, measurement code and waveforms of a whole run, found R3 to R9. A third
reading, of the amplifier at budget over the corners with the array drawn, broke the noise bench
down by generator and found R10 to R13. A fourth reading, of the built channel against its
power row, its read history and its start-up, found R14 to R19.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - WSEL moved on the rising SCLK edge that also closed the write switches. With 0.4 to
       0.9 ns of controller and buffer delay, cell n−1 re-tracked the input for up to 0.7 ns and
       lost a large part of its sample.
     - S_w and S_in close only while SCLK and SCLK_D (at least 3 ns later) are both high and
       open on the falling edges, so WSEL has settled before any switch moves.
     - write bench, ``dr1_disturb_mv`` with WSEL 0 to 2 ns late; channel bench with kit buffers
       on every controller output.
   * - DR2
     - high
     - A held top plate sat at 0.05 V for VIN = 0.9 V. The off NMOS switches then leaked at
       Vgs near 0, giving about 15 mV of droop at VOUT in 1.5 us at fast_hot and leaking into
       every read.
     - The bottom plate is parked at VDD through the PMOS S_hold while held, so the top sits at
       0.63 to 1.47 V and the off switches see Vgs = −0.45 V. Only the cell being read moves to
       VB.
     - droop bench (3.5 us hold at VIN = 0.9 V); channel bench, whose last read is a mid-range
       cell (0.6375 V) while every other cell holds 0.9 V.
   * - DR3
     - high
     - The reset noise was entered as an output figure. Referred to the input it pushed the
       total to 216 to 231 uV against 200 uV.
     - The reset term is taken as the charge frozen on the READ node, R_rst is at most 2 kΩ,
       the effective load is 6 to 8 pF with gm of at least 400 uS, and the budget is about
       180 uV.
     - noise bench, printing the write, reset and read-loop terms, with its integration tested
       on an RC whose answer is kT/C.
   * - DR4
     - high
     - With three cells held a sample is rewritten one crossing after its trigger. A trigger in
       crossing 31, after triggers in 20, 21 and 22, asked for a cell rewritten in crossing 32,
       before a registered hold could act.
     - The skip logic takes TRIGGER ahead of its register, so the edge that ends the trigger's
       crossing holds the cell and moves the pointer past it.
     - logic bench, sweep case (triggers in 20, 21, 22 and a fourth swept from 23 to 60, each
       read checked through the model against the sample of its crossing) in Icarus and
       Verilator; channel bench with triggers in 20, 21, 22 and 31; the planted fault that
       registers the hold one crossing late, caught by the logic bench.
   * - DR5
     - medium
     - VREF and VREF_AMP shared a feed, so each track start put about 2 mV on VOUT, still
       0.29 mV at the ADC instant.
     - VREF_AMP has its own pin and feed, and VB carries only the read.
     - settle bench with writes running, a 0.3 V to 0.9 V write in the ADC crossing and the
       ADC instant swept 0 to 3 ns after the falling edge (``adc_error_mv``).
   * - DR6
     - medium
     - With a fixed IBIAS the amplifier is slowest at slow process and 85 C, a corner the plan
       did not run.
     - The slow_hot corner is in the locked limits, with τ of at most 30 ns there.
     - settle, stability and channel rows at slow_hot.
   * - DR7
     - medium
     - Low-overdrive fold sinks raised the read-loop noise to about 153 uV with the planned
       3.75 pF load.
     - Effective load of 6 to 8 pF and long-channel fold sinks, inside the DR3 budget.
     - noise row at every corner, read-loop term printed.
   * - R1
     - high
     - Three held cells let one lap of the pointer skip four cells, because reads release cells
       and new triggers hold others within the lap. Triggers in 20, 24, 25, 31, 41 and 51: the
       pointer writes cell 11 in crossing 39 and again in crossing 51, so the trigger in 51
       would read crossing 51's sample in place of crossing 39's.
     - The controller rejects, and counts, a trigger whose cell appears among the cells
       written in its own crossing and the eleven before. Three cells may still be held.
     - logic bench, age case (20, 24, 25, 31, 41, 51) with every accepted read checked through
       the model against its own crossing, and the random case of 20,000 crossings.
   * - R2
     - medium
     - The specification holds settling, gain spread, pedestal spread and the write time
       constant on the extracted array, but the one configuration is of kind models and judges
       schematics. Layout spread (say 3 fF more wiring across the end cell's plates, 0.6% of
       gain) would never meet a limit.
     - dp_array is drawn, and in the channel's configuration the extracted array stands in for
       its leaves, so every channel bench holds it. A configuration of kind analog signs off the
       drawn array alone with DRC, LVS and the write bench.
     - every row of the channel on the extracted array; ``signoff/dp_array.toml``.

   * - R3
     - high
     - The fold sinks carried 55 uA against a 50 uA half tail, from two different mirrors, so
       each fold branch had 5 uA at typical and 1.5 uA at fast_hot. Every transfer and reset
       slewed at about 1 V/us, and fast_hot missed function, settling and linearity.
     - Fold branches of at least 20 uA at every corner, with sinks that track the tail, and a
       sink current that carries the 0.2 V read step in about 50 ns.
     - stability bench (``fold_current_ua`` from the operating point); settle, linearity and
       channel rows at fast_hot; the crossing runs.
   * - R4
     - high
     - The matching bench sampled 190 ns into a two-crossing transfer while the amplifier was
       still slewing. Reads at 0.9 V landed 18 to 31 mV under 0.65 V, so the gain spread
       measured the amplifier's progress rather than the cells.
     - The matching bench reads at the controller's timing: two crossings of reset, RSEL a
       crossing before RTOP, and the sample on the falling edge 3.5 crossings after RTOP rises.
     - matching rows; the bench fails when a read at 0.9 V lies more than 3 mV from 0.65 V.
   * - R5
     - high
     - The settle bench judged one read, after a long reset, against its own value at the end of
       RTOP. A tail slower than that, or carry-over from an incomplete reset, could not show.
     - One cell is read after a long reset with a 2 us transfer and again right after a read of
       the opposite extreme. Both reads are judged against the first read's value 2 us into its
       transfer, and settle_ns is the worse.
     - settle row at every corner (``settle_first_ns``, ``settle_following_ns``).
   * - R6
     - high
     - With a 0.8 kΩ reset switch far faster than the amplifier, the charge frozen on READ is
       kT(Cf + C_READ), 154 uV at the input at 85 C. A quieter amplifier cannot lower it.
     - Two-step reset: a wide gate (ARSTW) clears the previous read in crossing 0, and a narrow
       switch of 30 to 50 kΩ (ARST) opens last, at the end of crossing 1.
     - noise bench reset term at every corner; controller test of ARSTW; channel bench with the
       controller driving both reset lines.
   * - R7
     - high
     - kT/Cs and the reset term leave at most 85 uV at 85 C for the read loop, which was 122 uV
       at slow_hot (bias and boost devices, pair flicker, fold sinks).
     - The pair is sized against C_READ of at most 0.35 pF, sink and mirror gm are held near
       0.6 of the pair's, no boost loop is slower than the read loop, and the load and gm are
       chosen together. The row stays pending until the redesign meets it.
     - noise bench terms at every corner, recorded in the fourth noise attempt.
   * - R8
     - medium
     - The noise, stability and write benches ran on an operating point reached only through
       ngspice's transient fallback, so a node could float and the small-signal figures could
       be wrong.
     - A true DC operating point, with the key node voltages printed.
     - noise and stability benches, with no fallback note in the sign-off report.
   * - R9
     - medium
     - The write bench probed nets inside instances (the cells' W_EN and TOP nodes). Under a
       layout fault only nets labelled in the top cell can be probed.
     - The cells' TOP nets are brought out, the layout labels TOP0 to TOP15 and BOT0 to BOT15,
       and the write bench probes only ports and those nets. The skew is the spread of the
       sampling instants that a ramp through the falling edge gives each cell.
     - write bench on the schematic and on the extracted array.
   * - R10
     - high
     - The noise bench took kT/Cs at 0.5 pF at every corner, but the kit's MIM is 10% smaller at
       bcs and 10% larger at wcs. With each corner's capacitors, the write term and the reset
       switch's own charge noise leave 118, 142, 108 and 69 uV of room under 200 uV at typical,
       slow_cold, slow_hot and fast_hot, and the input pair alone takes about 80 uV at fast_hot.
     - The bench measures Cs and Cf at 100 kHz, as it measures C_READ/Cf, and takes the write
       term from its own Cs. It prints each corner's floor (write term and the reset switch's
       group in the reset configuration) and the room left under 200 uV. The row is marked out
       of reach at fast_hot in the lock and stays printed as unmet.
     - noise bench figures ``cs_pf``, ``cf_pf``, ``floor_uv`` and ``room_uv`` at every corner;
       sixth noise attempt.
   * - R11
     - high
     - The read-loop term was twice the pair's thermal noise: flicker, induced gate noise, fold
       sinks and mirror through ε, boost amplifiers (20% of the term at fast_hot), bias devices,
       array switches and the bench's reference feed.
     - The bench prints the noise of ten groups of generators in both configurations, from
       ngspice's integrated summary, and fails when their quadrature sum is more than 2% from
       its own integral of the spectrum. The amplifier was changed group by group (sixth noise
       attempt).
     - noise bench groups at every corner; ``tests/test_noise.py`` on a summary with known
       answers, a missing group and a garbled line.
   * - R12
     - high
     - The reset term was taken as (1 + C_READ/Cf)·V(READ) − V(VOUT), which is the charge on
       READ only while the far plates of C_READ stay still; it counted 37 to 41 uV of amplifier
       noise at the output where the charge that passes the reset switch carries 14 to 22 uV.
     - The reset term is the charge through the reset switch over Cs: a 0 V source in series
       with the switch in dp_channel, its current integrated on 1 F by a current-controlled
       source, as the .noise output. The gate-leakage shot noise of the pair, which this charge
       counts although the loop returns it, is 7 to 35 uV at the input (reset group "pair
       gate"), 0.2 to 3.6 uV of the reset term in quadrature.
     - noise bench reset term at every corner; ``tests/test_noise.py`` runs the same method on
       a resistor across 0.5 pF, whose answer is kT/C.
   * - R13
     - medium
     - The sign-off's simulation time summed to 10,861 s, over the 3-hour budget, before the
       model, controller and flow benches were added. The matching bench was 47% of it.
     - The sum is printed by CI against 10,800 s, with every bench of the specification in it.
       The matching, settle, linearity and droop decks run at a truncation tolerance of 20 with
       the KLU solver, each compared in its comment with a run at reltol=1e-4 and 1 ns steps
       (first simulation-time attempt). The run of 8db6806 summed to 8,991 s in 49 runs, with
       nothing else on the machine; those of 1603b4c and ea1c731 had summed to 18,119 and
       23,333 s with other simulations sharing it.
     - ``make simulation-time`` in CI.

   * - R14
     - high
     - The whole channel drew 451 uW against 300 uW: 286.3 uW on the analog supply, 0.96 uW in
       the kit buffers and 164 uW in the routed controller, whose 136 flops and 41 buf_8 and
       buf_16 clock buffers all clocked every crossing. The locked power row judges the analog
       supply alone, so CI stayed green whatever the controller drew.
     - Three rows of the project's own, whose limits add up to 300 uW, stand beside the locked
       row: the analog supply at most 273 uW, the kit buffers at most 2 uW, and the controller
       at most 25 uW, from report_power with the activity of its routed netlist simulated over
       the channel's schedule and at least 95% of the pins annotated. The controller clocks
       only what must move.
     - rows ``power_analog``, ``power_buffers``, ``power_controller`` and
       ``power_annotation`` on the channel and flow benches.
   * - R15
     - high
     - Within 203 uA for the amplifier, the cut could not come from the tail or the fold
       branches, which set noise and settling at slow_hot. The only part of the right size was
       the pair of boost amplifiers (20 uA).
     - Both boost loops, the filtered boost reference, its filter and its power-on timer are
       removed. The cascodes are biased from stiff lines, and the DC gain over the 0.35 to
       0.65 V swing is printed at every corner against 60 dB.
     - stability bench ``dc_gain_min_db``; channel bench power; noise and settle benches at
       every corner.
   * - R16
     - medium
     - The first controller budget of 20 uW was what the clocking alone costs with reads back
       to back, before clock gates, tree buffers and logic. A gated binary sequencer decoded
       onto RTOP could pulse RTOP while RSEL moves the bottom plate.
     - A budget of 25 uW counted from the bottom up, and every line that reaches an analog
       switch stays the output of a flop.
     - flow bench ``controller_power_uw``; logic bench, reset test and trigger record.
   * - R17
     - high
     - A read remembered the reads before it at slow_hot. The reset after a 0.65 V read kicked
       VBNC, RN and SD by 4 to 5.5 mV, and the 4 us filter of RN held the kick into the next
       read, so a full-scale read after a low read landed 0.47 mV above one after full-scale
       reads, and the gain spread reached 0.405% in one crossing sample.
     - The filtered reference is gone with the boosts (R15), and the remaining bias lines are
       stiff at their source. A memory bench reads one mid-scale cell after 5 us idle in reset,
       after 8 back-to-back reads at 0.9 V and after 8 at 0.3 V.
     - memory bench ``memory_mv`` at every corner (row ``memory``) and at the crossing corners;
       the matching crossing runs at slow_hot and fast_hot.
   * - R18
     - medium
     - No locked row held the start-up bench. With a 10 us supply ramp the power-on timer of
       the boost reference filter tripped about 2 us before the supply settled at fast_hot,
       and the bench fed IBIAS from an ideal source present at 0 V.
     - The locked start-up row takes the worse of a 100 ns and a 10 us ramp, from the supply
       reaching its level, with IBIAS rising with the supply and each run at least 3.5 us past
       the end of its ramp. The timer is gone with the filter (R15).
     - start-up bench, both ramps, every corner.
   * - R19
     - medium
     - Noise also missed with bcs passives at 27 C (204.1 uV at tt_bcs and 230.6 uV at
       ff_low_hot in the crossing runs). With Cs and Cf 10% small the floor leaves about
       105 uV for the amplifier.
     - None in single-sample reads beyond the quieter amplifier of R15. This is the
       out-of-reach case of R10 at a second corner, and the pending noise row names the
       crossing figures.
     - crossing runs' noise at tt_bcs and ff_low_hot.

Changes since the review
------------------------

- The amplifier was redesigned to the second-round budget (fourth noise attempt). It has a
  117 uA tail, fold branches of 24 to 29 uA from sinks that track the tail, a boost loop on
  the output cascode ten times faster than the read loop, and a 12.2 pF output capacitor, and
  draws 215 uA at typical. Two figures sat outside the plan: C_L was 14.2 pF against 15 to
  18 pF, and ε was 0.8 against about 0.6.
- The amplifier was then resized to the plan's load and ε (fifth noise attempt). C_L is 15.1
  to 18.0 pF and ε 0.58 to 0.62 at the four corners, with a 127 uA tail, a 160 x 0.2 um pair
  and a W/L 6 mirror, and the amplifier draws 223 uA at typical. The read loop crosses at
  5.53 MHz at slow_hot. The read-loop term falls by 7 to 10 uV and the input noise by
  0.8 to 2.9 uV, so the noise row is still missed at typical, slow_hot and fast_hot.
- The reset switch is NMOS only, with the narrow switch's resistor on the READ side, and S_r is
  1 x 0.13 um. Gate tunnelling from gates at VDD (the selected S_r and the PMOS halves of the
  reset switch) had put about 150 pA into READ at fast_hot, which ramped every read (see the
  design failures).
- Both cascodes of the amplifier are now boosted, so both fold nodes follow V(RN), and S_r is
  1.25 x 0.13 um. The input offset had been -1.06 mV at slow_hot and -0.37 mV at fast_hot,
  and one fast_hot matching sample read 0.9 V 3.10 mV from 0.65 V in the crossing runs, past
  the R4 check. The offset is now -0.09 to -0.39 mV at the four corners, and the reads lie
  within 0.6 mV of each other over the corners with nominal models. This costs 7.6 uA and 1 to
  2.4% of input noise (see the design failures).
- The noise budget of the plan does not hold at the corners with the redesign either. The
  reset term is near its kT/Cf floor with the two-step reset, and the read-loop term is about
  120 uV at 85 C against the 85 uV budget, most of it from the input pair (thermal, flicker
  and induced gate noise).
- The drawn array first coupled the clocks and the input onto READ, the top plates and VB,
  which showed as kicks at every crossing in the settle bench on the extracted array. The
  layout now shields those nets (see the design failures).
- The noise bench now takes the reset term as the charge through the reset switch, the write
  term at the run's own Cs, and splits both configurations into groups of generators with a
  2% check against the integrated spectrum (R10 to R12). The amplifier was changed group by
  group (sixth noise attempt): W/L 18 sinks, a filtered boost reference with a timed start-up
  path, 2 pF on VBP, a 28-unit tail, a 240 x 0.22 um pair, a longer mirror and a 19.7 pF output
  capacitor. The figures stand in the sixth noise attempt and in signoff/pending.
- The matching, settle, linearity and droop decks run at a truncation tolerance of 20 with the
  KLU solver, which brings the summed simulation time under its budget (R13). At the crossing
  corner ff_high_cold it also removed an integration error that had doubled the settling time
  to 295.6 ns; a reference run gives 152.0 ns. The crossing runs then found that at slow_hot a
  read at 0.65 V disturbs the bias lines through the reset that follows it, so that the next
  reset level sits 0.87 mV low and the gain spread there reaches 0.405% in one of eight samples
  (signoff/pending).
- The controller was rebuilt with kit clock gates, a history of skip counts and a clock tree
  on SCLK alone (R14, R16). It draws 37.3 uW at typical with the activity of its routed
  netlist against 25 uW, after three recorded attempts, and stands in signoff/pending.
  OpenSTA counts the clock edge of an idle flop twice against a transistor run of the kit's
  flop, and the figure stays OpenSTA's.
- The filtered boost reference, its filter and its timer and the mirror-side boost were
  removed (R15, R17, R18). The DC gain without any boost was 55 to 61 dB at slow_cold, so the
  output cascode keeps one boost from the unfiltered sink replica drain. The analog supply
  draws 262.1 uW at typical, the start-up row is met with both ramps, and the read memory falls
  from 0.72 and 0.74 mV to 0.14 and 0.35 mV at slow_cold and slow_hot, still over 0.1 mV.
  Without the filter the bias and boost noise reach the output at full bandwidth, so noise at
  slow_hot rose from 199.3 to 206.3 uV, and the mirror side's unboosted fold node gives a
  3.3 mV offset at fast_hot, which puts one hot matching sample outside its check. All three
  stand in signoff/pending (seventh noise attempt, first memory attempt).
