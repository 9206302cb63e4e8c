Design notes
============

Failures met while designing, with their cause and fix, in the order they
were met. Later notes on a block can change sizes given in earlier ones. Every
figure here is from the schematic, simulated with ``signoff sim`` at the corner
named, either on a project bench where one is named or on a block design deck
that was not kept in the project.

Bias
----

Uncascoded PMOS reference.
   The VBP diode sat over a plain NMOS sink, and the PMOS units it fed read
   8 to 23% off 10 uA over the corners. The sink's drain followed VDD - VSG,
   so channel-length modulation set the current. The sink got a cascode on
   VBNC and the PMOS diode sits behind its own cascode, which brought every
   unit within 3% at all five corners.

Possible zero-current state in the cascode references.
   With VBNC made by a PMOS mirror fed from the VBP branch and VBP needing
   VBNC to conduct, the two branches could both rest at zero current. VBNC
   now hangs on the VBPC branch's PMOS diode, which is fed only by the VBN
   sink, so every branch follows from IREF alone and the block needs no
   start-up circuit.

VBNC followed the supply.
   The OTA's supply rejection at ss_hot was 6 dB short of its budget because
   VBNC moved 0.13 V per volt of VDD. VBNC came from a PMOS mirror whose
   current followed VDD through channel-length modulation. VBNC is now the
   IREF pin itself, which sits 0.2 V above VBN because IREF flows through a
   20 kOhm rppd into the reference. It moves 3 mV per volt (-51 dB at
   100 kHz, ``biasv`` design deck at all five corners), the branch that made
   it is gone, and the reference cannot rest at zero current while IREF
   flows.

OTA
---

Supply rejection of the first stage.
   The OTA's rejection seen at OTA_OUT was 48.9 dB at tt against 50 dB. The
   mirror's diode node follows VDD and reached the folding sinks through
   short NMOS cascodes. The cascodes went to 6 um / 2 um and the input pair
   to 40 um, which gave 54.6 dB with a stand-in feedback network.

Nulling resistor.
   The 10 kOhm loop had 49.5 deg at tt and full scale with a 3.9 kOhm nulling
   resistor, because the zero sat too high while the feedback network's pole
   and zero lie near crossover. 13 kOhm pushed the block's own crossover out
   to 100 MHz. 9.4 kOhm gave 63.5 deg in that case and kept the zero in the
   left half plane at every photocurrent (later 10.4 kOhm, see the loop
   margin note under full-scale pulses).

Output device headroom at ff_hot.
   The DC gain fell to 51 dB at ff_hot because the first stage's output node
   (the VGS of a 12 um / 0.5 um output device, 0.29 to 0.33 V) sat below the
   folding node and put its cascode in triode. A 4 um / 0.18 um output device
   lifts that node to 0.42 to 0.47 V and gives 63 to 69 dB.

Loop-gain runs that all read the same.
   Every photocurrent case gave the same supply gain, because ``reset``
   re-reads the deck and drops earlier ``alter`` commands. The benches set
   probe and source levels with ``alter`` and never call ``reset``.

Feedback network
----------------

Force gates at ss_cold.
   Gates with L = 2 um (NMOS 10 um, PMOS 20 um) read 2.6 kOhm at 0.6 V and
   ss_cold, over the 2 kOhm that keeps the OTA's output in range. The
   threshold gain of L = 2 um over L = 1 um did not pay for the width it
   takes. The 10 kOhm force gate uses L = 1 um with NMOS 8 um and PMOS 32 um:
   1.58 kOhm at ss_cold and 1.52 kOhm at ss_hot, 0.6 V (switch check deck
   run with ``signoff sim`` at both corners, schematic).

Buffer
------

Oscillation with compensation to ground.
   A grounded 150 fF capacitor with 1 kOhm at X oscillated near 4 MHz,
   because X and OUT (with 5 pF of load) gave two low poles. The
   compensation is a Miller capacitor from X to OUT through an rppd.

Slow rising edge.
   The rise was 6 V/us at the slow corners with a 1.9 pF Miller capacitor.
   Ib1 must carry the capacitor's current at the full slew rate, and M4 was
   too small. Ib1 went to 30 uA, the capacitor to 1.3 pF and M4 to 4 um.

M4 losing control at full scale.
   With M4 at 2.6 um, Y fell to 0 and X to 0.05 V at full scale at the slow
   corners, because M4's triode current was below Ib1 plus the load. M4 went
   to 4 um.

Replica current.
   A single 0.5 um replica of M4 drew 41 uA at tt. Three 0.3 um / 0.3 um
   devices in series draw about 9 uA.

Limiter too close to the idle current.
   With a short limiter M1's drain sat at 0.02 to 0.06 V and the window at
   0.03 to 0.09 V. The limiter and its diode moved to L = 3 um (20 copies),
   and M1 to 12 fingers.

Overshoot on the 10 mV step.
   The step overshot by 45 to 50%, because the loop's unity-gain frequency
   lay above the output pole and M2's gate (240 um / 1 um) added a pole
   behind the 1 kOhm source. M2 went to 120 um / 0.5 um and the Miller
   resistor to 2.6 kOhm.

Supply rejection lost at ss_cold full scale.
   The channel's rejection fell to 5.7 dB at ss_cold at full scale. With wcs
   resistors SENSE reaches 0.574 V there, not 0.55 V, and VSG2 was 0.455 V, so
   M4 had 57 mV across it and could not source Ib1 plus the load. M1 cut off
   and the loop lost control. Ib1 went from 30 to 15 uA and M2 from 120 um to
   80 um, which lowers VSG2 and the current M4 must source at full scale.

Supply rejection lost at ff_hot dark.
   The rejection fell to 16 to 28 dB at ff_hot in the dark. The replica limit
   was only about 1.1 times M1's idle there, so the limiter held M1 in triode,
   X rose to 0.5 V and OUT - X closed to 0.05 to 0.12 V, which took M2 out of
   saturation. The limiter went from 20 to 64 copies of its diode (about 1.8
   times the idle) and M1 from 12 to 6 fingers.

Overshoot after a smaller Ib1.
   Cutting Ib1 to 10 uA with a 0.45 pF Miller capacitor gave 33 to 47%
   overshoot on the 10 mV step, because the zero gm2/Cc moved up. Cc is
   1.1 pF, M2 is narrower and M4 wider.

Fall too fast at ff_cold.
   With the larger limit the rise-to-fall ratio fell to 0.56 to 0.65 at
   ff_cold. The fall follows the limit, which was highest at cold, while the
   rise is set by Ib1, Cc and Rc. A replica of six series devices, which runs
   in triode and flattens the limit over temperature, and a 7.2 kOhm Miller
   resistor restored 0.78.

Replica gated from the bias line.
   Gating the replica from nb, or adding a diode to its stack, made the slow
   corners far weaker than the fast ones. Both were dropped.

Buffer under mismatch
---------------------

The notes below come from ``signoff sim`` runs with 16 fixed-seed samples
at the corner named, on the slew, psrr and stability benches or on buffer
design decks (step overshoot, loop gain at M2's source, drive with OUT held)
that were not kept.

Rise set by Ib1 inside the loop.
   At ff_cold the rise-to-fall ratio spread from 0.664 to 0.973, and the rise
   alone by 2.7 V/us sigma against 0.44 V/us for the fall. With mismatch
   switched off everywhere but the buffer's mirrors, or everywhere but the
   bias block, the rise still spread by 1.5 and 1.7 V/us: Ib1 set it. On a
   rising step x fell only by Ib1 times Rc (0.1 V), so M1 stayed on and the
   rise was the difference of M4's and M1's currents. M1's share moved by
   3 to 4% for each % of Ib1. The fixes tried are in the next notes.

First attempt: a larger Miller resistor.
   With 10 and 14 kOhm x falls further and the rise holds within 10% over
   the samples, but the 10 mV step overshoots by 40 to 58%, because gm2 Rc
   passes 1 and the loop gain stays above unity up to the output pole.
   Dropped.

Second attempt: a scaled input branch.
   Ib1 at 10 uA with 0.75 pF and 10.8 kOhm keeps gm2/Cc and Ib1 Rc, and the
   rejection at ss_cold full scale rose 7 dB, but the ratio spread from 0.51
   to 1.13 and the rise fell to 9.9 V/us at ss_cold. Dropped.

Third attempt: long mirror fingers and a trimmed limiter.
   The buffer's mirrors went to L = 2 um with twice the fingers (four times
   the area), the limiter to 58 units and Rc to 8.1 kOhm. The ratio held
   (0.73 to 1.37) but psrr_10k read 33.99 dB at ss_cold sample 13 and the
   overshoot 21.3%. The long mirrors were kept.

Rise boost (kept).
   MSB pulls x down on a rising step, driven through CBT from IN, so the rise
   is set by M4 at full drive and the fall by the limiter, which is its
   replica. Its gate rests below nb so that it is off in the dark. With the
   gate resting on x through a resistor instead, MSB was a diode load on x
   and the buffer's own rejection fell by 15 to 20 dB. With the gate 0.12 to
   0.15 V below nb, MSB idled at 1.4 to 6 uA and its feedforward raised the
   overshoot to 25 to 46%, so MSR got a third finger (0.15 to 0.21 V, under
   1 uA). With the boost in place Rc went to 3.9 kOhm, Ib1 to 13 uA (room for
   M4 at ss_cold full scale), M1 to 8 fingers and M3 to 54 (x low enough at
   ff_hot), and M4 from 4.6 to 3.2 um, which also cut the idle current from
   175 to 140 uA at tt.

Weak boost at ss_cold.
   With 8 boost fingers the rise fell to 10.6 V/us at ss_cold sample 13; at
   cold the gate's rest below nb is widest against nUt. Twelve fingers give
   11.2 V/us there and leave the overshoot at 12.2% at ff_hot.

Fall too fast once drawn.
   The first extracted buffer gave a ratio of 0.62 at ss_cold (9 of 80
   samples under 0.7), against 0.81 on the schematic. The limiter's 150
   gates and straps put 134 fF from vl to VSS, which holds vl while d1 falls
   and speeds the fall by 15 to 20%, and 52 fF on g weakened the boost. A
   schematic with those wiring loads added reproduced the shift. The limiter
   went to 120 units, CBT to 0.8 pF and M4 to 3.4 um, which gives 0.81 to
   1.20 on the extracted buffer (``make check``).

Slow extracted runs.
   The extracted buffer is simulated finger by finger (300 devices), and a
   slew run took 85 s. The slew records were cut to 2.5 us and both slew and
   stability transients take a 4 ns step limit away from the edges, which
   gives the same figures to 0.4% in a third of the time.

Drawn fingers against wide ones.
   MS1 drawn as 0.8 um fingers gave 15.4 uA where the schematic's single
   12 um finger gave 18.2 uA, and the rise fell from 18.8 to 14.4 V/us at
   tt. The kit's narrow-width effect differs between finger widths, so the
   schematic now lists every mirror with the drawn finger count.

Model
-----

The notes below come from the ``model`` bench (``signoff sim
signoff/risefalltia.toml model``, five corners). It fits the Verilog-A model
from block runs on the corner's netlist, buffer extracted, and compares its
-3 dB bandwidth with the transistor channel's on the same AC bench.

OTA fitted in the dark.
   With the OTA's open-loop run on the 100 kOhm range in the dark, the model
   read the 10 kOhm bandwidth 4.5 to 12% low (ff_hot the worst). At the
   10 kOhm range's mid-scale, where the transistors' bandwidth is read, the
   output device carries 12.5 uA less and the OTA's phase near crossover is 4
   to 9 deg later (-82 against -78 deg at 10 MHz, tt). The OTA run now sits
   at that state, which brought the 10 kOhm error to 0.4 to 4.7%.

One real second pole.
   A DC gain, two real poles and the compensation zero, fitted up to 30 MHz,
   missed by 5.5% at tt and gave a right-half-plane pole at ff_hot, where the
   zero and the second pole nearly cancel and a pole pair near 60 MHz
   follows. The upper poles are now a pair that may be complex (fp2 and q2),
   fitted with the zero up to 50 MHz, which misses by 2.6 to 3.9% and puts
   both rows within 7.1%.

First-order supply paths.
   One zero and one pole missed the OTA's input-referred supply gain by 37%
   up to 10 MHz, because it has a complex pole pair near 15 MHz. Both supply
   paths are now biquads fitted from 1 kHz to 10 MHz (0.3 to 7.1% worst
   error).

Operating point lost at a saturated OTA.
   The model's output stages only limited their currents, so with the OTA
   saturated nothing held OTA_OUT or IN, and the 10 kOhm operating point
   settled near 1e16 V at ss_cold. The output stages now fade out within
   50 mV of their rails, and IN, OTA_OUT and OUT have 1 mS junctions past
   the rails. A 10 Ohm OTA output resistance stalled the operating point at
   tt; 100 Ohm does not, and costs under 2% of loop gain at 10 MHz.

Supply rejection fitted at one level.
   ``make ripple`` put the model's rejection at 100 kHz 10.5 to 13.3 dB above
   the transistors' at ss_cold and ss_hot, because the buffer was fitted at
   mid-scale only and loses most of its rejection at full scale, where M4 is
   in triode. The buffer's supply gain is now fitted at dark, mid-scale and
   full scale, and the model blends the three quadratically in the SENSE
   level. A shared denominator with a numerator for each level missed by 63%
   at ss_cold, so each level has its own biquad. The full-scale run sits at
   the corner's own full-scale SENSE level (0.577 V at ss_cold with its
   111 kOhm), not at 0.55 V. The worst state at 100 kHz now agrees within
   1.7 dB at every corner.

First stage without a slew limit.
   A soft limit on a0 times the input kept the first stage's state near the
   rails in overload, but it also capped how fast the state could move, so
   the output crept at 27 mV/us after every range switch. The input is now
   limited at the pair's linear range (0.1 V, tanh), which leaves the small
   signal alone and bounds the slew, and the state has junctions 0.5 V past
   the rails. Recovery from the 20 uA overload on the 100 kOhm range fell
   from 6 to 11 us to 0.19 to 0.27 us. With this change and a 2 ns delay in
   the model's range decode, the records also run with 1 ns edges on the
   range pin, which had stopped with a too-small time step. Which of the two
   cured that was not run apart.

Remaining error on the 100 kOhm range at ff_hot.
   The model reads 7.0% low there (2.36 against 2.54 MHz). The OTA is fitted
   loaded by the 10 kOhm network at its mid-scale, and with the 100 kOhm
   network and 1.25 uA its phase at 10 MHz is 4 deg earlier (-85 against
   -89 deg), which the transistors' peaking shows and the model does not.

Budgets not yet held
--------------------

These plan budgets are missed while every row of the specification holds
(``make check``, five corners, buffer extracted, unless a design run is
named). They are kept here because each one narrows a margin.

- The OTA's effective second pole is 2.39 times its gain-bandwidth at
  ff_hot and 2.55 times at ff_cold on the 10 kOhm range at full scale,
  against 3 times, with every block extracted (``make blocks``). The loop
  keeps 64.6 deg there (``.ci/run``).
- The OTA's DC gain falls to 64.4 dB at ff 85 C 1.08 V on the 10 kOhm range
  at full scale, where its output-side cascode leaves saturation
  (``make crossings``, schematic), and to 64.2 dB with every block
  extracted. The gain ratio there is 10.007.
- VDD - OUT at ss_cold's own full scale is 0.074 V in 16 samples against
  0.12 V (the headroom row, see the full-scale pulse notes). The rejection
  there is 41 dB at least.
- At ss 85 C 1.08 V with bcs passives the 10 kOhm loop keeps 58.3 deg
  against the project's 60 deg, and the 10 kOhm pulse overshoots by 8.7%
  (``make crossings``, every block extracted). The buffer's 10 mV step overshot by
  21.7% there with the shorter boost recovery, whose high-pass now reaches
  down to 4.5 MHz, against 16.7% before. With 56 and 75 kOhm in RBT it came
  back to 19.5 and 18.6% but the 10 kOhm pulse at ff_hot rose to 11.9 and
  16.4%, so the Miller capacitor went from 1.1 to 1.2 pF instead, which
  gives 17.4% there and costs the rise 5% at ss_cold (schematic).

Full-scale pulses
-----------------

A full-scale photocurrent pulse with 1 ns edges overshot at OUT by 23.8% at
tt and 57.6% at ff_hot on the 10 kOhm range, and a 250 mV buffer step by 30
to 60%. The notes below come from ``signoff sim`` runs of the ``pulse`` and
``slew`` benches, schematic unless said otherwise, with the OTA and feedback
network as they were before the loop notes further down.

Shares of the loop and the buffer.
   With the rise boost held off (CBT's input plate on VSS) the 10 kOhm pulse
   overshoots at OUT by 7.7% at tt and 17.8% at ff_hot, no more than SENSE
   itself (8.4% and 19.3%). With the boost the same pulse gives 23.8% and
   57.6% at OUT while SENSE stays at 6.4% and 17.5%, so the boost made two
   thirds of the overshoot and the loop the rest. The buffer alone on 250 mV
   steps splits the same way by edge. The rise overshoots by 36.6%, 11.4%
   and 59.5% at tt, ss_cold and ff_hot with the boost and by none without
   it, when the rise falls to 6.9 V/us at ss_cold. The fall undershoots by
   26 to 33% either way. On SENSE-like steps, 250 mV with 30 ns edges (the slew
   bench with its edges changed, final circuit), the buffer alone passes its
   level by 4.3% at tt and 10.0% at ff_hot on the rise and by 2.2% on the
   fall with the boost, and by nothing with the boost held off, while the
   rise then slows from 8.6 to 6.5 V/us at tt.

Boost recovery shortened (kept).
   The boost's gate rested on 150 kOhm with 0.8 pF, so it still sank tens of
   uA from x when OUT arrived, and x came back only after OUT had passed its
   level by that current over M2's transconductance. RBT is now 37.5 kOhm
   (two segments, about 35 ns with CBT) and MSR has 12 fingers, which keeps
   the gate's rest 0.2 V below nb, and MB went from 20 to 12 fingers. With 11
   fingers nb's density rose by 2% and the channel's power with it, to
   353.75 uW against 353.47 uW; with 12 it is 352.85 uW. The rise
   overshoot fell to 16.3% at tt and 38.1% at ff_hot, and the 10 kOhm pulse
   to 10.4% at tt and 23.3% at ff_hot with SENSE at 7.8% and 18.6% (buffer
   extracted, before the loop change below). The rise at ss_cold held at
   12.1 V/us or more in 16 samples, and at 11.1 V/us once the Miller
   capacitor went to 1.2 pF (``.ci/run``, extracted).

10 kOhm loop margin (kept).
   At ff_hot and full scale the loop had 54.7 deg (53.0 deg once the boost's
   network loaded F10) and SENSE overshot 18% on a full-scale pulse. There
   R10 is 9.0 kOhm (bcs) and the summing node holds 2.8 pF, so with C10 at
   1.5 pF the noise-gain zero and pole sat at 4.3 and 13.1 MHz, right at the
   13 MHz crossover, and cost about 28 deg. C10 at 2.2 pF moves them to 3.7
   and 8.9 MHz (19 deg), and the nulling resistor at 10.4 kOhm (40 um) puts
   the OTA's zero at 23 MHz, where it leads the crossover. The lowest margin
   is now 63.3 deg (ff_hot, full scale), SENSE overshoots by 6.6% at most, and
   the 10 kOhm bandwidth is 6.3 MHz at ss_cold (``stability``, ``pulse`` and
   ``ac`` at five corners, buffer extracted). These attempts fell short, each
   run with the old buffer at ff_hot unless said:

   - A larger Miller capacitor (1.16 to 1.5 pF) gave 57.5 to 62.5 deg, but
     the OTA's gain-bandwidth fell to 20 to 23 MHz at tt against 25, and the
     step moved only from 18 to 16%, since the feedback network sets it.
   - The nulling resistor alone at 11.5 kOhm gave 60.9 deg with a 14% step,
     and the gain margin fell from 21.9 to 19.0 dB.
   - C10 alone at 2.0 pF gave 60.0 deg with an 8.8% step; at 2.4 pF the
     10 kOhm bandwidth fell to 5.94 MHz at ss_cold.
   - The force gate at twice its width lost 1.2 deg to its channel
     capacitance on OTA_OUT, and MN11 at 6 or 8 um gained 2.3 or 3.7 deg but
     dropped the DC gain at ff_hot full scale to 62 to 65 dB.
   - C10 at 2.2 pF with 9.9 kOhm gave 63.2 deg with the old buffer and
     61.7 deg with the new one, whose boost network loads the sense node
     differently, so the resistor went to 10.4 kOhm.

Boost current capped (dropped).
   A sink of 6 to 10 wide fingers on nb in series with MSB's source capped
   the boost at 30 to 100 uA. The rise overshoot at ff_hot fell to 14 to 20%,
   but the rise at ss_cold fell from 13.7 to 11.9 V/us whatever the cap,
   because the series device takes MSB's gate drive where it is weakest. The
   same sink on MSB's drain side did no better (rise overshoot 25% at ff_hot).
   With the rise row 1.9 V/us from its limit at ss_cold it was dropped.

Clamp on x during the fall (dropped).
   The fall undershoots because x winds up: the limiter holds M1's current
   while M2's surge lifts x to within 0.15 V of OUT, and when OUT arrives x
   must be discharged by Ib1 alone while M1 still pulls. A PMOS from x to VSS
   with its gate on d1 conducts only when M1 is deep in triode, and with
   6 um / 0.3 um it cut the undershoot from 32.8% to 7.4% at tt and from 36.1%
   to 4.9% at ss_cold without touching the idle current. It also opens a
   path from OUT through M2 and the clamp to VSS that bypasses the limiter,
   so the fall at ss_cold rose by 35% and the rise-to-fall ratio fell to
   0.73 there (schematic), too close to 0.7 once extracted. A longer clamp
   (1 and 2 um) let the undershoot back to 13 to 22% with the same ratio.
   The buffer's step overshoot row therefore stays open at 47% (the fall at
   ss_cold, extracted, 16 samples, ``.ci/run``).

Headroom at the corner's own full scale.
   VDD - OUT at ss_cold, with SENSE at 0.3 V plus 25 uA through that
   corner's 10 kOhm string (0.573 V), is 0.073 to 0.080 V in 16 samples
   (extracted) against 0.12 V. OUT is SENSE plus M2's source-gate voltage,
   and the same voltage sets OUT - X in the dark, which must keep 0.15 V at
   ff_hot (0.199 to 0.209 V today). M2 at 160 um gave 0.098 V and 0.172 V,
   M2 at 160 um with Ib1 at 9 uA gave 0.109 V and 0.154 V, and M2 at 240 um
   with Ib1 at 10 uA gave 0.118 V and 0.141 V, which fails the window, while
   the rise at ss_cold fell to 9.6 to 10.4 V/us in the last two. A longer M2
   (1 um) gave no lower threshold. The two figures trade one for one through
   M2, so x must come down with it: M1 at 12 to 18 fingers with M3 at 81 to
   120 held OUT - X at ff_hot near 0.20 V while M2 at 160 to 240 um raised
   the headroom to 0.098 to 0.115 V, but the idle rose by 6 to 11 uA at tt
   (7 to 13 uW against a channel already at its power) and the fall's
   undershoot grew to 48 to 60%. The row stays open at 0.074 V.

Buffer layout
-------------

The drawn buffer was 172.6 x 110.2 um (19,020 um2), one row per device group
with every row ending at the trunks. The redraw folds the nb mirrors into two
rows and the limiter into five (``ROW_WIDTH``, 86.5 um), puts the two MIMs side
by side above the transistor rows and interdigitates the MBC/MS1C cascodes in
two-finger units between dummies. It is 101.4 x 92.3 um (9,358 um2 with the
1.2 pF Miller capacitor) and the wiring capacitance fell on x, g, vl, d1 and
OUT (522 against 551 fF summed over those nets, ``signoff extract``). Every
finger count and width was kept: the area target was met by placement, the
limiter's 120 narrow fingers hold its ratio to MD through equal finger widths
(see drawn fingers against wide ones), and the merged netlist below removes
their cost in simulation.

Simulation time
---------------

The extracted buffer was simulated finger by finger, about 300 devices, and
the channel's rows took 22 of the 36 minutes of a CI run. ``make merged``
now merges the parallel fingers of Magic's flat extraction into one device
each with ``layout/merge_fingers.py``. The first merged netlist read up to
4% fast on the edges and 19% low on the buffer's small-step overshoot at tt,
because the kit's model divides the outer gate fringe by the finger count, so
a merged device carried the fringe of one finger only (about 150 fF less in
all, 32 fF on each side of M3). The script now adds the other fingers' fringe
as capacitors, and the merged netlist agrees with the flat one within 0.4% on
rise, fall, ratio and overshoot at tt, ss_cold and ff_hot (``slew``, both
extracted) while a slew run takes a seventh of the time.

Operating point lost in one sample.
   The first clean-clone run after the pulse work failed psrr_10k with
   0.60 dB at ff_hot sample 16, at full scale on the 10 kOhm range. The
   operating point there had every bias node at zero and one node at
   -2.2e16 V after ngspice reported a singular matrix, so the channel ran
   with its bias collapsed, which IREF's 10 uA makes impossible. The same
   sample at dark and mid-scale was normal. Every configuration now adds
   ``rshunt=1e12`` (1 TOhm from every node to ground) to its options, and
   the sample reads 43.78 dB, while the range over the other samples is
   unchanged to the printed digit (43.90 to 45.28 dB on 100 kOhm, up to
   45.13 dB on 10 kOhm; ``signoff sim ... psrr --corner ff_hot --samples
   16``).

Channel layout
--------------

The OTA, the feedback network and the bias block are drawn by their own
scripts (``layout/ota.py``, ``layout/feedback.py``, ``layout/bias.py``) with
the primitives in ``layout/draw.py`` that the buffer's script uses too, and the
top (``layout/risefalltia.py``) places the four cells in a row and wires their
port trunks through a channel of Metal4 tracks below them. The figures in these
notes are from ``signoff sim`` and ``signoff run`` on the block's own
configuration, extracted, unless the schematic is named.

Gate contacts on short fingers.
   The OTA's output device (L = 0.18 um) failed DRC Cnt.d and the range
   inverters (L = 0.13 um) failed M1.d, because the gate strap of
   ``Canvas.fingers`` is only as wide as the gate. Both scripts add a
   0.3 um poly and Metal1 pad at each contact of a finger under 0.3 um.

OTA fold nodes.
   The first OTA layout kept 61.5 deg at ff_hot on the 10 kOhm loop against
   63.9 deg for the schematic with its estimated wire loads (``stability``,
   five corners, 2.4 to 2.9 deg lost). FN, FP and DN carried 20 to 22 fF each,
   with 9.1 fF between FN and FP and 5.5 fF between DN and X1, because their
   tracks and trunks were neighbours and the PMOS row sat between the pair and
   the NMOS row. Removing groups of capacitors from the extracted netlist at
   ff_hot gave 4.9 deg back for the FN, FP and DN wiring, 1.5 deg for X1 and
   CZ. The NMOS row now sits next to the pair with a VSS track between the fold
   nodes and no two of FN, FP, DN and X1 on neighbouring trunks. FN-FP is
   1.3 fF and DN-X1 1.0 fF, and the margin is 63.6 deg at ff_hot, within
   0.35 deg of the loaded schematic. The reorder moved the farthest N+ area
   19.4 um from a tie, so a ptap row went in between the NMOS and PMOS rows
   (8.7 um).

Feedback capacitance.
   The first feedback layout lost 2.1 to 2.3% of the 100 kOhm bandwidth at
   ss_cold (``ac``, 16 samples). The idle range's force node follows IN
   through its resistor, so wiring from it to the active range's force node
   adds to the feedback capacitance: F100 and F10 trunks and tracks were
   neighbours (10.6 fF) and F10 ran beside OTA_OUT (4.7 fF). The RANGE trunk
   now separates F100 and F10 (2.8 fF) and the loss is about 1%. On the
   100 kOhm range the same node carried 6.3 fF to RANGEB, which sits at VDD
   then, so supply reached IN through R10. F10's track now runs next to the
   devices with RANGEI beside it (2.2 fF).

Via ends on MIM bars.
   The bias block failed DRC V3.c1 in six places: its trunks ended 0.3 um
   past the last via centre, while the MIM bars land two Via3 0.23 um apart.
   Trunks now run 0.45 um past their outermost via. The top failed V3.b where
   one of its substrate ties fell 0.18 um from a VSS drop's via, and ties
   now keep 2 um from every drop.

Bias block area.
   The first bias layout was 91.05 x 65.68 um (5,980 um2), mostly empty: the
   straight 76 um XRPC set its width and the four MIMs sat in a band above
   the rows. It is now 30.40 x 73.24 um (2,227 um2, a gating row of the
   block's own configuration), with XRC and XRPC upright in two and four
   series segments and the MIMs stacked beside them. Each extra segment adds
   two contact heads, about 140 Ohm, which raises VBPC by 1.3 mV and VBNC by
   1.4 mV. Every bias current stays within 0.02% of the schematic's and every
   margin within 1.9 mV (``bias_sweep`` at ss_cold and ss_hot, extracted and
   schematic). Three rule failures on the way: a Metal1 notch of 0.175 um
   between a resistor head and the first track under it (M1.b, the track now
   0.9 um down), TopMetal1 tabs that left slivers beside the 10 um MIMs'
   own TopMetal1 (TM1.a, the tabs now stay inside it), and the lowest P+ of
   the cascode row 20.1 um from the well's only tie (LU.a, a second ntap
   strip below that row).

Faults on drawn blocks.
   Once the channel configuration simulates every block from its extraction,
   a planted fault that patches only a schematic no longer changes what is
   simulated, and LVS of the patched copy fails instead. The halved OTA
   output bias and the narrow 10 kOhm sense gate now patch the layout script
   too. The sense gate could not be drawn at the kit's 0.15 um minimum: the
   PCell then moves its gate poly (from -0.18 to -0.105 um below the
   diffusion), so the script's gate strap missed it and LVS found the gate
   open. The fault now draws one contacted 0.3 um finger in each half, and
   the model's 10 kOhm error is still 15.3 to 77.9% at the five corners
   (``signoff sim signoff/risefalltia.toml model`` on the patched copy).

Fault builds at once.
   The first full run of ``signoff/risefalltia.toml`` with three faults that
   redraw layouts failed one of them with "the fault's build failed": the
   kit's PCell library writes its preprocessed bondpad code to one fixed file
   name in the temporary folder while it loads and removes it after, so two
   KLayout runs that start together remove each other's file. Each KLayout run
   of the Makefile now gets its own folder under ``build/tmp`` (``TMPDIR``),
   and the three faults build and are caught.

rppd body capacitance.
   Magic extracts each rppd body's area capacitance to a node of its own,
   tied to ground through 1 POhm (about 3.6 fF for a 19.2 um unit), so it
   does not reach the resistor's ends. The kit's rppd model carries its own
   area and perimeter capacitance to the body terminal, so the extracted
   netlists count that capacitance once.

Wiring estimates in the model's decks.
   The top's estimated wire loads moved from its schematic, where LVS refuses
   them, to ``bench/wiring.inc``, which ``bench/channel.inc`` includes. The
   model bench inlines ``bench/channel.inc`` around the fitted model, where
   the kit's ``cparasitic`` and the node ``xdut.ota_out`` do not exist, so
   its first run stopped with "unknown subckt". The model's decks now replace
   the channel and its wiring together.

Buffer slew through the sense gate
----------------------------------

The slew bench drove SENSE from an ideal step through 1 kOhm. In the channel
only the sense gate feeds SENSE. The notes below come from ``signoff sim`` of
``slew`` on ``signoff/buffer.toml`` (16 samples) and of ``pulse``,
``stability`` and ``ac`` on a copy of ``signoff/risefalltia.toml`` with the
buffer's extracted netlist edited, device by device, in ``build/work`` (not
kept). ss 1.32 V means ss, 1.32 V, -20 C, wcs passives.

Boost charge through the sense gate.
   With the step on OTA_OUT and the force node, so that it reaches the buffer
   through the sense gate alone, the rise at ss_cold fell to 9.44 V/us and the
   ratio to 0.614, and the ratio at ss 1.32 V to 0.538. CBT (0.8 pF from the
   input to the boost gate) drew its charge, and RBT's recovery current, from
   SENSE through a gate with little overdrive, and SENSE crept to its level
   over 100 ns. CBT now hangs on a new port, FORCE, which the top ties to
   OTA_OUT, so the sense gate carries no current.

Boost gate's rest under mismatch (first attempt: FORCE alone).
   With FORCE and 12 boost fingers the ratio at ss 1.32 V was 0.603 to 0.846.
   The rise follows the gate's rest: MSR's current against MB's times RBT
   gave 0.187 to 0.220 V below nb over the samples, and MSB's kick stays in
   weak inversion there. At ff_hot the 10 kOhm pulse overshot by 10.9% at OUT
   (7.2% at SENSE), because SENSE no longer lags the force node by CBT's
   load.

Boost size against the 10 mV step (second attempt).
   12, 16, 20 and 24 boost fingers, with Cc at 1.2 to 1.3 pF, gave a ratio at
   ss 1.32 V of 0.603, 0.667, 0.722 and 0.735 (1.3 pF) against a 10 mV step
   overshoot at ff_hot of 16.7, 19.1, 21.5 and 20.8%. The boost idles at
   2.1 uA at ff_hot and 0.02 uA at ss_cold (20 fingers, schematic), and its
   gain from FORCE feeds the 10 mV step: with CBT's plate on VSS the step
   overshoots 4.6%. Cc at 1.3 pF cost 0.04 of ratio at ss 1.32 V. No size met
   both with margin.

Gate rest that follows the supply (kept).
   Half of RBT is now an NMOS of 0.5 um / 2 um in triode, gated by VDD. At
   1.32 V its resistance falls, the gate rests higher and the boost idles
   four times higher at ss 1.32 V, while at ff_hot it idles as before
   (2.3 against 2.1 uA, 20 fingers, schematic): ff_hot's own high supply is
   offset by its temperature. With 12 fingers the ratio at ss 1.32 V is 1.00
   to 1.11, and the 10 mV step at ff_hot 15.0 to 17.0%.

C10 to 2.5 pF (kept).
   Unloaded by CBT, SENSE follows the 10 kOhm loop's own overshoot, and the
   10 kOhm bandwidth at ss_cold rose from 6.16 to 6.85 MHz. C10 at 2.5 pF
   takes it back to 6.1 MHz, lifts the 10 kOhm margin at ff_hot from 62.8 to
   64.6 deg and holds the full-scale pulse at ff_hot to 6.2% at OUT.

Model without the boost.
   The model's 10 kOhm bandwidth read 7 to 12.6% under the transistors'. With
   CBT's plate on VSS the transistors gave 9.05 MHz at ff_hot against the
   model's 9.12 MHz, so the difference is the boost's gain from OTA_OUT,
   which lifts OUT above the buffer's pole. The model now adds kboost s /
   (s + 2 pi fboost) / (1 + s / (2 pi fboost_pole)) times OTA_OUT to the
   buffer's input, fitted from 0.3 to 30 MHz on a run with FORCE alone
   driven, the buffer's own response divided out. A single high-pass fitted
   from 1 to 10 MHz missed that run by 25% at ss_hot, near the fit's 25%
   limit; with the second pole it misses by 2.1 to 9.6%, and the model reads
   0.4 to 2.7% from the transistors on the 10 kOhm range and 1.3 to 1.6% on
   100 kOhm (``signoff sim signoff/risefalltia.toml model``, five corners).
   The buffer's input capacitance was read from the input source's current,
   which with FORCE on the same source took CBT's current too; FORCE now
   follows through an ideal copy.

Model boost on falling edges.
   The linear path pulled OUT down on large falling steps, where the boost
   device, idling near off, can only lose its idle current: on the model's
   switches from 100 to 10 kOhm at full scale OUT passed its new level by up
   to 36.8 mV, against 29.2 mV before (``make range-records``). The path now
   gives at most 40 mV on the falling side (boost_floor, a fixed value),
   which brings it to 31.3 mV; the small-signal figures do not move.

What the change costs.
   The boost's gate now follows the supply through the triode NMOS, and the
   lowest rejection at 100 kHz fell from 44.1 dB (ff_hot) to 42.3 dB (ss_hot,
   100 kOhm; ``.ci/run``). The stronger boost at the high supply lets the
   250 mV rise pass its level by up to 36% at ff_cold (``make curves``), and
   the buffer's step overshoot row, already open, reads 37.6 to 50.5%. C10's
   larger load on OTA_OUT puts the OTA's effective second pole at 2.39 and
   2.55 times its gain-bandwidth at ff_hot and ff_cold on the 10 kOhm range
   at full scale (``make blocks``), against 2.67 and 2.85; the loop's margin
   there is 64.6 deg. The fully differential channel shares the feedback
   network, and its 10 kOhm bandwidth at ss_cold fell from 6.01 to 5.39 MHz
   against the 5 MHz row (``.ci/run``).

Planted narrow sense gate no longer caught.
   The fault that draws the 10 kOhm sense gate as one 0.3 um finger raised
   the model's 10 kOhm error to 15.5 to 78.3% while CBT loaded SENSE. With
   SENSE holding only the buffer's input (36 to 58 fF at 10 MHz), it raises
   it to 1.4 to 6.1% against the row's 10%, from 0.4 to 2.7% without it
   (``.ci/run``), so the fault is no longer caught; it stays in, listed in
   ``signoff/pending``.

Fully differential channel, first cut
-------------------------------------

Every figure in this section is from the schematic (``bias_fd``, ``ota_fd``,
``cmfb`` and ``buffer_lean``, with the drawn feedback network extracted), run
with ``signoff sim`` on design decks that were not kept in the project unless
a bench of ``signoff/risefalltia_fd.toml`` is named.

Operating point at tt, dark.
   From the supply, bias_fd draws 24.8 uA (34.8 uA with IREF's 10 uA, against
   33 uA planned), ota_fd 176.1 uA (162 uA planned), cmfb 7.8 uA and each
   buffer_lean 45.0 uA (48 uA planned), 308.9 uA in all with IREF's 10 MOhm.
   In the OTA, the tail carries
   23.05 uA (11.53 uA in each input device), each top source 5.27 uA, each
   folding sink 16.79 uA (3.19 uA in the fixed VBN device and 7 x 1.94 uA in
   the VCMC units), and each output device 71.27 uA, the six-unit load's
   current at tt. The tail node sits at 0.798 V (0.221 V below VDD at
   ss_cold), the folding nodes at 0.279 V, both X nodes at 0.549 V, VCMC at
   0.451 V and both OTA outputs at 0.3904 V, 0.37 mV above VREF. The
   common-mode block's tail carries 7.85 uA. Each buffer_lean draws 45.0 uA:
   M4 40.9 uA, its bias diode 2.04 uA and the limiter reference 2.10 uA,
   with Ib1 (and M2) at 10.56 uA and M1 at 36.6 uA, 6.3 uA of it from the
   load. Its nodes sit at x 0.354 V, y 0.747 V, OUT 0.721 V and vl 0.497 V,
   and IBIAS receives 5.27 uA. At full scale on the 10 kOhm range OTA_OUTP is
   0.524 V, OTA_OUTN 0.254 V, both inputs 0.254 V, SENSEP 0.504 V and SENSEN
   0.254 V, and side A's output device keeps 45.1 uA.

Loops at tt.
   The OTA's open-loop gain is 76 to 78 dB with a 27.2 to 27.6 MHz
   gain-bandwidth, and its -135 deg point lies at 168 to 201 MHz (152.5 MHz at
   ff_hot). The differential loops cross over at 7.7 MHz (100 kOhm) and 14.8
   to 16.0 MHz (10 kOhm) with 89.7 and 86.9 deg, and the common-mode loop,
   probed in phase at both OTA outputs, at 16.5 to 18.5 MHz with 79.7 deg.
   A 10 mV VREF step overshoots by 2.2 to 3.3%.

VCMC pole lower than planned.
   The plan put the VCMC node's pole at 300 to 500 MHz. The sink units' gate
   capacitance puts it near 44 MHz (36 to 48 MHz over the corners), so the
   units were made narrow (0.5 um by 2 um, seven a side), which keeps it
   about three times the common-mode crossover. The common-mode margin is
   68.2 deg at ff_hot, its worst corner.

Wrong stable state.
   With both OTA outputs held at VDD the inputs follow them and the input
   pair turns off. The folding sink is therefore split into a fixed VBN
   device of about 0.6 of the top source's current at every corner and the
   VCMC units, so that with VCMC low each X node rises and both output
   devices turn on. Starts from a 2 us supply ramp, a 200 us supply sweep and
   both outputs held at VDD then released settle at 0.388 to 0.395 V at all
   five corners, and the held start recovers in 0.14 to 0.80 us. 16 samples
   at ss_cold and at ff_hot recover as well (0.384 to 0.401 V).

Sense-node mean under mismatch.
   The first common-mode block, a degenerated PMOS pair into a plain VCMC
   diode, left the mean of the sense nodes with about 3.5 mV of sigma from
   the VCMC mirror alone. The mirror units now copy a diode whose drain is
   dropped through 40 kOhm to the folding nodes' level, the error pair has
   the OTA pair's current density, and a fixed share of each sink no longer
   depends on VCMC. The mean sits -4.9 to +5.2 mV from VREF less half the
   force gate's drop over the corners, but 16 samples a corner spread it from
   -9.2 to +10.8 mV, and 2 of 80 samples miss the 10 mV target. A cascoded
   diode gave +10 mV at ff_hot and 54 deg and was taken out.

buffer_lean level shifter.
   The single-ended shifter, an NMOS follower M3 from x with Ib2, cannot lift
   M4's gate above x less about 0.15 V, so M4 rests with about 0.5 V of
   overdrive and runs in triode at the top. Three sizings of it missed power
   and the slow corners' rise together: M4 at 1.4, 1.8 and 2.2 um idled at
   71, 85 and 99 uA at tt and gave 4.9, 5.6 and 6.1 V/us of rise at ss_hot,
   and the supply gain at ss_cold's top stayed at -44 to -48 dB. buffer_lean
   therefore uses the capacitive level shifter of the class-AB FVF in
   "Class-AB CMOS voltage follower with symmetric slew rate", section 1.3:
   M4's gate rests on its own PMOS mirror diode through 316 kOhm and follows
   x through 1 pF. M4 is then at about 0.15 V of overdrive and in saturation
   at ss_cold's top, idles at 36 to 46 uA over the corners, and the limiter
   reference is one M4 finger at that bias. The hazard is that OUT can source
   only M4's bias at DC (about 36 uA at ss_cold); a rising edge drives M4
   harder for about 0.35 us. The loads need under 7 uA. The rise boost is
   gone: Ib1 over the Miller capacitor is 9.6 V/us at tt, 1.2 times the
   per-side rise rather than twice, and the rise holds with 16 samples.

Power-up benches started at full supply.
   The first function and power decks gave the supply a DC value for their
   mid-scale operating points, and ngspice then started each transient from
   the operating point at that full supply, not from the ramp's zero, so no
   start was a real power-up. At ss_cold that point also converged only
   through ngspice's transient fallback. The transients now start with
   ``uic``, every node at zero, and the ramp, the sweep and the held start
   give the same gain errors as before (0.59% at tt, 8.57% at ss_cold, 9.60%
   at ff_hot, ``signoff sim signoff/risefalltia_fd.toml function``).

Common-mode fault.
   The planted fault swaps the error pair's inputs, which turns the
   common-mode loop positive. It is held by the project's window_bottom row
   on the ``cm`` bench, a few seconds a corner, rather than by the function
   rows, whose bench runs three starts of up to 230 us at every corner. In a patched copy OUTN - x falls to 5 to 26 mV at the
   five corners against 0.15 V, and the sense-node mean moves 375 to 650 mV
   from VREF.

Differential budgets not yet held.
   These plan budgets are missed in the first cut while every locked row
   holds (``signoff run signoff/risefalltia_fd.toml``, five corners, 16
   samples where the row has them).

   - ota_fd draws 176 uA against 162 uA: each six-unit load carries 71.3 uA
     at tt, not 66, and the tail 23 uA. The channel's power is 370.6 uW.
   - Each buffer_lean's own supply gain at 100 kHz is -46.3 dB at worst
     (ss_hot) against -56 dB, and its top and bottom gains differ by up to
     0.033 at 10 MHz against 0.015. Part of it is bias_fd: IBUFP and IBUFN
     move about 5% per volt of supply at tt, because the output cascode's
     source node follows VDD, and on a clean bias the buffer's own path gives
     -63.7 dB or better at ss_cold. It is common to both halves and largely
     cancels in the differential output (58.6 dB at 100 kHz at worst).
   - Ib1 over the Miller capacitor is 1.2 times the per-side rise at tt, not
     twice, and the per-side rise at tt is 7.87 V/us nominal but 6.77 V/us in
     the lowest of 16 samples, against 7.
   - The OTA's share of the input noise is about 0.41 nA against 0.3 nA, mostly
     flicker noise of the narrow VCMC sink units. The total is 0.89 nA at
     ff_hot against the 1.1 nA budget and the 1.5 nA row.
   - Supply rejection at 10 MHz is 18.4 to 32.3 dB over the levels at tt and
     ss_cold with mismatch (``make rejection``) against 34 dB. 20 dB is a
     differential gain of 0.1 from the supply, while the two buffers' own
     gains at full scale differ by 0.004 to 0.033 at 10 MHz over every corner
     and sample (``psrr`` bench), so most of the loss arises before the
     buffers.
