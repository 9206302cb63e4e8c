Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. They worked concrete cases by hand, and each fault
they could show is listed below with its fix. A second reading of the plan added
cases 12 to 14, a review of the first channel with 16 fixed-seed mismatch
samples at every corner added cases 15 to 19, and the model's first runs added
case 20. Full-scale pulses run on the drawn buffer and the model added cases
21 to 25, and a reading of the plan for the pulse work added cases 26 to 30.
Drawing the OTA, the feedback network, the bias block and the top added cases
31 to 36. The last two columns name the run that covers each fix and its
result, from ``make check`` (``signoff run`` on every configuration in
``signoff/``, five corners, every block extracted from its layout) unless
another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 24 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - A single folded-cascode stage leaves 1/gm1 (about 1 kOhm) in series
       with the 10 kOhm range at full scale, so the ratio reads about 10.9.
     - high
     - Two stages, so the loop's output resistance is a few ohms.
     - ``ac`` gain_ratio, 16 mismatch samples a corner; ``function``
     - 9.913 to 10.060 in 80 samples; gain error 0.85% at tt
   * - 2
     - A PMOS output device with Miller compensation passes supply ripple at
       (f/GBW)/beta, which leaves 33.8 dB with the buffer's share at ss_hot.
     - high
     - NMOS output device with a VDD-referenced PMOS current-source load.
     - ``psrr``, rejection at SENSE printed beside OUT
     - 42.1 dB or more in 80 samples; 40.2 dB or more at SENSE
   * - 3
     - Two stacked PMOS diodes need 1.14 V at ss_cold before the NMOS mirror
       saturates.
     - high
     - Wide-swing bias, never more than one gate-source voltage in a branch.
     - ``make bias`` (1.0 to 1.32 V at ss_cold and ss_hot); ``function``
     - currents within 1.9%, margins 0.158 V or more (every block extracted)
   * - 4
     - A weak-inversion M2 loses up to 0.25 V of VSG2 at ff_hot and ss_hot,
       leaving OUT - X near zero at dark.
     - high
     - M2 in moderate inversion, M1 near weak inversion, Y from the M1:M3
       current-density ratio.
     - ``slew`` window figures at every corner; ``thd``
     - OUT - X 0.199 V or more; THD -57.8 dBc or better
   * - 5
     - M4 is in triode at the 80% point of a rising step at 1.08 V, so the
       rise is 6 to 9 V/us.
     - high
     - M4 sized on its triode current at the slow corners.
     - ``slew`` at ss_cold and ss_hot; ``power``
     - rise 11.0 V/us or more in 80 samples; 352.54 uW
   * - 6
     - A 250 mV falling step drives X towards OUT and M1 sinks several
       hundred uA, so the rise-to-fall ratio is 0.06 to 0.5.
     - high
     - Pull-down current limit set by a PMOS replica of M4.
     - ``slew`` in both step orders; ``stability`` buffer overshoot
     - ratio 0.743 to 1.206 in 80 samples; overshoot 13.4% or less
   * - 7
     - The 10 kOhm loop crosses over near its -3 dB point, so bandwidth and
       model agreement depend on the OTA's second pole and the buffer's pole.
     - high
     - OTA GBW of 15 MHz or more at ss_hot with its second pole at 3 x GBW;
       the model carries both poles.
     - ``ac``, ``stability``, ``model``
     - 10 kOhm range 6.16 MHz or more, 62.9 deg or more; model within 4.5%
       on the 10 kOhm range (ff_cold) and 0.8% on the 100 kOhm range (ss_cold)
   * - 8
     - One supply-sensitivity number cannot model a supply gain that rises
       20 dB per decade.
     - medium
     - The model's supply paths are fitted from AC runs from VDD: the OTA's,
       referred to its input, and the buffer's at dark, mid-scale and full
       scale.
     - ``make ripple`` against ``psrr`` at 100 kHz (transistors, nominal)
     - the worst state agrees within 1.8 dB at every corner; the model's rejection falls under 34 dB from 0.53 to 4.5 MHz up (model; every block extracted)
   * - 9
     - A swapped M1/M3 finger leaves the same parallel devices, so LVS cannot
       catch it.
     - medium
     - The layout fault is an open via on an M1 drain finger.
     - ``[[fault]]`` m1_drain_via_open in ``signoff/buffer.toml``
     - LVS fails on the open (12 layout devices against 11)
   * - 10
     - Halving the OTA's Miller capacitor moves a figure the model follows,
       so no row fails.
     - medium
     - The model-visible fault halves the OTA output stage's bias (see case
       20, which replaced it).
     - ``[[fault]]`` ota_output_bias_halved and sense_gate_minimum
     - see case 20
   * - 11
     - The worst noise corner is ff_hot, not ss_hot.
     - low
     - Budget corrected.
     - ``noise`` at every corner
     - 0.787 nA at ff_hot, the worst
   * - 12
     - Supply rejection judged at mid-scale only: at full scale M4 is deep in
       triode and M1 keeps little gm, so the buffer loses about 12 dB there.
     - high
     - ``psrr`` runs dark, mid-scale and full scale on both ranges and
       reports the lowest.
     - ``psrr`` (levels printed in the run log)
     - 42.1 dB at ss_cold (5.7 dB at full scale before the first buffer rework)
   * - 13
     - Loop stability with no stated photocurrent: at full scale on the
       10 kOhm range the OTA's output device loses up to 2.5 times its gm.
     - high
     - ``stability`` runs loop gain at dark, mid-scale and full scale on both
       ranges and the buffer's 10 mV steps at the same levels, and reports
       the worst.
     - ``stability`` (levels printed in the run log)
     - 62.9 deg at ff_hot; overshoot 13.4% or less
   * - 14
     - The slew rows are held on the schematic in a configuration of kind
       models, and the drawn parts omit the limiter and its replica.
     - high
     - A configuration of kind analog for the drawn buffer, limiter and
       replica included, holding the three slew rows on the extracted
       netlist.
     - ``signoff/buffer.toml``, 16 samples a corner
     - DRC clean, LVS match, slew rows met (see case 15)
   * - 15
     - Rise-to-fall ratio with 16 samples: 0.664 at ff_cold (2 of 80
       outside 0.7 to 1.4) and 1.36 at ss_cold. The rise was set by Ib1
       inside the loop, and moved 3 to 4% for each % of Ib1's mismatch.
     - high
     - A rise boost (MSB) pulls x down on a rising step, so M4 at full drive
       sets the rise and its replica's limiter the fall. Long mirror
       fingers, Rc 3.9 kOhm, limiter 120 units.
     - ``slew`` in both configurations, 16 samples a corner
     - 0.743 to 1.206 over 80 samples with every block extracted (0.906 to 1.012 at tt) and 0.771 at least in the buffer's own configuration; rise 11.0 V/us and fall 14.3 V/us at least
   * - 16
     - Supply rejection with 16 samples at ss_cold, full scale: 31.8 dB
       (1 of 80 under 34 dB on each range), M4 with 81 mV across it.
     - high
     - Ib1 from 18 to 13 uA, which lowers VSG2 and what M4 must source at
       full scale; the boost keeps the rise.
     - ``psrr``, 16 samples a corner
     - 42.1 dB at least (ss_cold sample 4); 44.1 dB on the 100 kOhm range
   * - 17
     - Buffer overshoot with 16 samples: 21.9% at ss_cold sample 12, 4 of 80
       over 20%; ff_wcs 21.9% nominal.
     - medium
     - Rc from 7.2 to 3.9 kOhm, which the boost allows, since the rise no
       longer needs x to drop by Ib1 times Rc.
     - ``stability``, 16 samples a corner; ``make crossings``
     - 13.4% at most (ff_hot sample 12); 17.7% at ss_bcs and 8.3% at ff_wcs (``make crossings``, every block extracted)
   * - 18
     - Buffer idle 185 uA at tt, half the channel's power, with peak drive
       only 1.2 to 1.7 times the idle current.
     - medium
     - M4 from 4.6 to 3.4 um, with the edges set by M4 at full drive and the
       limiter instead of by idle current.
     - ``power`` at tt; ``make blocks`` (buffer drive with OUT held)
     - 352.54 uW at tt, buffer idle 148 uA there (``make blocks``, nominal); with OUT held it sources 1.35 to 1.53 times and sinks 2.27 to 3.68 times its idle current (``make blocks`` and ``make crossings``, every block extracted)
   * - 19
     - Runs not made: ac, thd, noise and function at the crossings, and the
       OTA's own bench.
     - medium
     - Block benches for the OTA, the feedback network and the buffer;
       every block and channel bench at the four crossings.
     - ``make blocks``, ``make crossings``, ``make bias`` (every block
       extracted)
     - at the crossings the ratio is 0.93 to 1.07, the rejection 42.4 dB
       at least and the buffer overshoot 17.7% at most; ss_bcs misses the
       project's 10 kOhm margin (57.8 deg) and pulse (10.4%), listed in
       ``signoff/pending``;
       OTA gain 64.2 dB at ff_hot_low on the 10 kOhm range at full scale,
       where its output cascode leaves saturation; bias within 1.9%
   * - 20
     - The halved OTA output bias does not fail model_bandwidth_10k. The
       model's OTA is fitted at the 10 kOhm range's mid-scale, where the
       bandwidth is compared, with a pole pair and the compensation zero, so
       it follows the moved poles: at tt the zero goes from 27 to 105 MHz,
       the pole pair from 65 to 85 MHz, the source limit from 71 to 36 uA,
       and the transistors' 10 kOhm bandwidth from 10.5 to 12.1 MHz while the
       model reads 12.0 MHz. The error stays at 4.4% or less at four corners,
       and the fit stops at ff_hot.
     - medium
     - The halved bias stays a planted fault, caught by stability_10k. The
       model-visible fault is the 10 kOhm sense gate drawn at minimum width,
       whose pole with the buffer's input capacitance the model places too
       high, because it holds that capacitance at its 10 MHz value (0.17 pF
       against 0.66 pF at 1 MHz).
     - ``[[fault]]`` ota_output_bias_halved (stability_10k) and
       sense_gate_minimum (model_bandwidth_10k); ``signoff sim`` with each
       patch applied, model bench at five corners
     - halved bias: phase margin 33.5 to 38.2 deg at the five corners against
       45 (``stability``, buffer extracted). Minimum sense gate: its fitted
       resistance goes from 2.9 to 38.4 kOhm at tt and the model error from
       0.4 to 17.7% (80% at ss_cold, 244% at ss_hot, 6.4 and 6.8% at ff_cold
       and ff_hot). With C10 at 2.2 pF the halved bias leaves 39.1 to 47.4 deg and is caught by stability_10k_margin at all five corners, and the sense gate at one 0.3 um finger, drawn in the layout too, gives a model error of 15.5 to 78.3% at all five (``.ci/run``, every block extracted)
   * - 21
     - A full-scale photocurrent pulse with 1 ns edges on the 10 kOhm range
       overshoots at OUT by 55 to 58% at ff_hot and 23 to 24% at tt, with
       SENSE alone at 18% at ff_hot and 16% undershoot after the fall.
     - high
     - The shares were run apart: the boost made two thirds at OUT and the
       loop the rest. The boost's gate recovers in 35 ns instead of 140 ns,
       and C10 at 2.2 pF with a 10.4 kOhm nulling resistor gives the loop
       63 deg or more.
     - ``pulse`` rows pulse_overshoot_100k, pulse_overshoot_10k,
       pulse_settling_100k and pulse_settling_10k at five corners
     - OUT overshoot at most 9.1% (ff_hot, 10 kOhm) and none on 100 kOhm; settling within 0.167 and 0.515 us (every block extracted)
   * - 22
     - The buffer's own 250 mV steps with 1 ns edges overshoot by 30 to 40%
       at tt and ff_cold, with a tail of about 100 ns.
     - high
     - The rise's share is cut with the boost's recovery. The fall's
       undershoot comes from x winding up against the limiter and is not
       cured: a PMOS clamp from x to VSS, gated by d1, cut it to 5 to 10% but
       opened a pull-down path past the limiter, which moved the
       rise-to-fall ratio to 0.73 at ss_cold (schematic).
     - step_overshoot, a stretch row of ``signoff/buffer.toml`` with 16
       samples a corner
     - 29.5 to 47.1% over 80 samples, the fall at ss_cold the worst
       (unmet, listed in ``signoff/pending``)
   * - 23
     - The buffer's idle current follows VDD through M4's gate drive, 79 to
       264 uA over the corners, and its source peak is only 1.2 to 1.4 times
       its idle.
     - medium
     - Left as it is in this step, since the servo planned for it fails
       (cases 26 to 28). The idle is printed at every corner as a margin item.
     - ``slew`` idle_ua at five corners with 16 samples; power_held row
     - buffer idle 80 to 258 uA over the corners (``make blocks``, nominal, every block extracted); channel 352.54 uW at tt against 353.47 before
   * - 24
     - VDD - OUT at ss_cold is 75 mV at that corner's own full scale, where
       the window figure read at SENSE = 0.55 V showed 97 mV.
     - medium
     - The slew bench reads the headroom at each corner's own full scale, from
       25 uA through a copy of the 10 kOhm string. Five sizings of M2, Ib1, M1
       and M3 traded it one for one against OUT - X at ff_hot, idle current
       and the fall's undershoot (design notes), so the row stays open.
     - headroom_full_scale (stretch) and window_dark rows, 16 samples
     - VDD - OUT 0.074 V at ss_cold (unmet, listed); OUT - X at dark
       0.199 V or more at ff_hot and ss_hot
   * - 25
     - CI takes 36 minutes on 8 cores, most of it the extracted buffer
       simulated finger by finger.
     - medium
     - Parallel fingers merged into one device each by
       ``layout/merge_fingers.py``, with their gate fringe kept; the buffer
       redrawn in 9,338 um2 from 19,020 um2.
     - ``.ci/run`` on a clean clone; area row of ``signoff/buffer.toml``
     - area 9,358 um2; slew bench 7 times faster on the merged netlist;
       CI time in the README
   * - 26
     - A slow servo on Ib2 for a flat 110 uA idle must move y by 0.2 V at
       ff_cold, which takes Ib2 down three decades and leaves y unable to fall
       within an edge; the rise would drop to 13 V/us against a 31 to 40 V/us
       fall.
     - high
     - No servo; the idle spread stays a recorded margin item.
     - slew_ratio rows with 16 samples; idle printed at every corner
     - rise over fall 0.74 to 1.21 in 80 samples
   * - 27
     - With M4's idle flattened, the limiter's replica still follows M4 at
       full drive, so the rise-to-fall ratio would drop to 0.45 to 0.57.
     - high
     - Any later idle control sets the limiter from the same reference; none
       is added in this step.
     - slew_ratio in both configurations
     - as case 26
   * - 28
     - An integrating loop on M4's drive holds VDD - Y fixed, so at ss_cold
       full scale M4 gives 25 uA against the 28 uA it must carry, and on
       overload it winds up and delays recovery.
     - high
     - No integrating loop on M4's drive.
     - ``overload`` bench at five corners; psrr rows at full scale
     - recovery within 2.5 mV in 0.17 to 0.26 us after a 20 uA overload (every block extracted)
   * - 29
     - A flat idle would not cure the overshoot: ss_hot already idles inside
       the band and overshoots 20%, and SENSE alone overshoots 18% at ff_hot.
     - medium
     - The targets were aimed at the causes: the boost's recovery and the
       10 kOhm loop's margin, 60 deg or more at every level and corner.
     - stability_10k_margin and the pulse rows at five corners
     - lowest margin 62.9 deg (ff_hot); pulse rows met
   * - 30
     - With three more blocks extracted finger by finger, CI would reach about
       43 minutes against its 30-minute aim.
     - medium
     - Merged-finger netlists made by a committed script from Magic's
       extraction; the merge script works on any flat extraction of a cell.
     - ``.ci/run`` time in each closing note
     - as case 25
   * - 31
     - The first OTA layout lost 2.4 to 2.9 deg of the 10 kOhm loop's margin
       (61.5 against 63.9 deg at ff_hot): FN, FP and DN carried 20 to 22 fF
       each, 9.1 fF between FN and FP and 5.5 fF between DN and X1.
     - medium
     - NMOS row next to the pair, a VSS track between the fold nodes, no two
       of FN, FP, DN and X1 on neighbouring trunks.
     - stability_10k in ``signoff/ota.toml``; stability_10k_margin
     - 63.6 deg at ff_hot with the OTA extracted alone; 62.9 deg with every
       block extracted
   * - 32
     - The first feedback layout lost 2.1 to 2.3% of the 100 kOhm bandwidth
       at ss_cold: the idle range's force node follows IN, and its wiring to
       the other force node (10.6 fF) and to OTA_OUT (4.7 fF) added to the
       feedback capacitance.
     - low
     - The RANGE trunk between the F100 and F10 trunks and the tracks
       reordered (2.8 fF).
     - bandwidth rows; gain_ratio in ``signoff/feedback.toml``
     - 1.48 MHz at ss_cold with every block extracted, against 1.49 MHz
       with the buffer alone; gain ratio 9.955 to 10.038 in 80 samples
   * - 33
     - On the 100 kOhm range F10 carried 6.3 fF to RANGEB, which sits at VDD
       then, so supply reached IN through R10.
     - medium
     - F10's track beside the devices with RANGEI next to it (2.2 fF).
     - psrr_100k in ``signoff/channel.toml`` on the flat extraction
     - 0.25 fF from VDD into IN in the top's flat extraction; 44.6 dB at
       least (ff_hot)
   * - 34
     - Once every block is simulated from its extraction, a planted fault that
       patches only a schematic changes nothing that is simulated, or makes
       the patched copy fail LVS, which is no catch.
     - medium
     - The halved OTA output bias and the narrow 10 kOhm sense gate patch the
       layout script too; the sense gate is one contacted 0.3 um finger,
       since the kit's PCell moves its gate at 0.15 um.
     - faults of ``signoff/risefalltia.toml``
     - model error 15.5 to 78.3%; 10 kOhm margin 39.1 to 47.4 deg
   * - 35
     - The kit's PCell library writes one fixed file in the temporary folder
       while it loads, so the fault copies' layout builds, which run at once,
       failed ("the fault's build failed").
     - medium
     - Each KLayout run of the Makefile gets its own temporary folder.
     - faults of ``signoff/risefalltia.toml``
     - all three faults built and caught
   * - 36
     - The first bias layout was 5,980 um2 and mostly empty, because its
       straight 76 um XRPC set the width, and the first drawn channel was
       345.7 x 129.1 um.
     - low
     - XRC and XRPC upright in series segments, the MIMs stacked beside
       them; an area row of 2,800 um2 in ``signoff/bias.toml``.
     - area row of ``signoff/bias.toml``; LVS area of the top
     - bias 2,227 um2; the top 285.1 x 129.1 um

Fully differential channel
--------------------------

A reading of the fully differential plan found the faults below, and the plan
was changed for each before any work began. They are numbered on from the
table above; the plan's own review numbers them 27 to 36 in the same order.
Results are from ``signoff run signoff/risefalltia_fd.toml`` (five corners,
16 mismatch samples where the row has them; bias_fd, ota_fd, cmfb and
buffer_lean as schematics, the drawn feedback network extracted) unless
another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 24 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 37
     - Two output stages at six units each give ota_fd 162 uA, and the
       channel 414 uW with the single-ended buffer's idle.
     - high
     - buffer_lean at about a third of the single-ended buffer's idle, M4 in
       saturation at the top; no other row traded for power.
     - ``power`` (tt), each buffer's idle printed
     - 370.6 uW; each buffer_lean 45.0 uA, ota_fd 176 uA
   * - 38
     - Loads returned to the dark common level oppose every rising
       differential edge, so two equal buffers give a ratio of 0.665.
     - high
     - Each load returns to its own output's mid-scale level.
     - ``slew`` rise_to_fall, 16 samples a corner
     - 0.953 to 1.070 in 80 samples
   * - 39
     - The rise boost barely acts on 125 mV steps, so the rise falls back to
       Ib1 against the Miller capacitor.
     - medium
     - The boost is removed and the rise is budgeted without it.
     - ``slew`` per-side rise at ss_cold, 16 samples
     - 6.79 V/us at least at ss_cold; Ib1 over the Miller capacitor is 1.2
       times the per-side rise at tt, not twice
   * - 40
     - 5 V/us a side adds up to exactly 10 V/us with nothing for mismatch.
     - low
     - At least 5.5 V/us a side at the worst corner and sample, 7 V/us at
       tt.
     - ``slew`` per-side figures, 16 samples a corner
     - 5.56 V/us at least (ss_hot); at tt 7.87 V/us nominal and 6.77 V/us
       at least
   * - 41
     - At full scale side A's buffer sits near its top and side B's near its
       bottom, so their supply gains do not cancel.
     - medium
     - Per-buffer budgets of -56 dB at 100 kHz and a top-to-bottom
       difference of 0.015 at 10 MHz; M4 in saturation at the top; the
       rejection targets as the project's own rows.
     - ``psrr``: each buffer's gain at its top and bottom; rows
       psrr_100khz_levels and psrr_10mhz_levels
     - 58.6 dB at 100 kHz (met); 20.0 dB at 10 MHz against 34 (pending);
       buffer gain -46.3 dB and difference 0.033 at worst (ss_hot), over
       budget
   * - 42
     - The bottom window missed the common-mode shift from side A's force
       gate and the mean's offset.
     - medium
     - VREF 0.39 V; the sense-node mean held within 10 mV of VREF beyond
       half the gate's drop.
     - ``cm``: rows sense_mean and window_bottom
     - mean 0.47 to 10.79 mV (2 of 80 samples over, pending); OUT - x
       0.188 V at least (ss_hot)
   * - 43
     - At ff with wcs passives R10 makes SENSEN 0.225 V, so OUT - x is about
       0.12 V.
     - medium
     - buffer_lean's x lower than the single-ended buffer's; the window read
       at each corner's own full scale and at the crossing.
     - rows window_top and window_bottom; ``make crossings``
     - OUT - x 0.229 V at ff_wcs and 0.214 V at least over the crossings;
       VDD - OUT 0.156 V at least (ss_cold)
   * - 44
     - A common-mode crossover at half the OTA's second pole leaves 56.6 to
       58.9 deg, and a small sense MIM lags.
     - medium
     - Crossover at a quarter of the second pole or lower; each sense MIM
       at least 1.5 times the error pair's gate.
     - ``stability`` pm_cm_deg
     - 66.3 deg at least (ff_hot); crossover 23.5 MHz at most against the
       OTA's upper poles near 100 to 145 MHz; sense MIMs 350 fF, four times
       the error pair's gate
   * - 45
     - With both OTA outputs near VDD the pair turns off and the X nodes sit
       at ground, a second stable state that a slow ramp reaches.
     - high
     - A fixed share of each folding sink under the top source's current,
       the rest on VCMC; starts from a slow supply sweep and from both
       outputs at VDD.
     - ``function`` rows, output common level printed for each start
     - every start settles; gain error 0.59% at tt, 10.9% at worst
       (ff_cold); OUT common level 0.629 to 0.799 V
   * - 46
     - A single probe at VCMC leaves the OTA's own positive common-mode path
       closed, so the margin read depends on a phase convention.
     - low
     - In-phase probes at both OTA outputs; a 10 mV VREF step in a
       transient.
     - ``stability`` pm_cm_deg and the VREF step
     - VREF step overshoot 2.7 to 9.9% over the five corners

Buffer slew through the sense gate
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 24 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 47
     - Boost capacitor charge through the sense gate slowed the rise at
       ss_cold and ss 1.32 V.
     - high
     - CBT on OTA_OUT; triode NMOS in RBT; C10 2.5 pF.
     - slew rows
     - ratio 0.80 to 1.18; 1.01 to 1.11 at ss 1.32 V

Stated conditions
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 24 15 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 48
     - Power rows gave min and max at tt alone; crossings named no passives.
     - low
     - Single-run rows name their corner; six crossings, passives named.
     - ``make crossings``, 16 samples
     - ff 85 C 1.08 V bcs: pulse 13.8% in samples (pending)
