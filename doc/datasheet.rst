RiseFallTIA datasheet
=====================

RiseFallTIA turns a photodiode current into a voltage on one of two ranges,
100 kOhm or 10 kOhm, selected by a static pin. A class-AB flipped-voltage-follower
buffer drives the sampling stage after it, with rising and falling edges of
nearly equal speed. It runs from one 1.08 to 1.32 V supply, which clocked logic
may share, from -20 to 85 C, and needs no trim. It is built in IHP SG13G2 with
the kit's low-voltage devices, rppd resistors and MIM capacitors.

Every figure below names the run that made it and says whether it comes from
the transistors (every block from its extracted layout, the wiring between
blocks estimated, or the whole channel extracted flat from its top layout),
from the schematic alone, or from the Verilog-A model.

Block diagram
-------------

::

    IREF 10 uA --> bias --(VBN VBNC VBP VBPC)--> ota
                     +------------ IBUF -----------------------------> buffer
                   +------------- feedback (RANGE) ---------------+
                   |  R100 || C100, R10 || C10, force and sense    |
                   +-----^---------------------^-----------+-------+
                         | IN                  | OTA_OUT   | SENSE
    photodiode ----------+--> ota (-) ---------+- FORCE ->v
    VREF 0.3 V --------------> ota (+)                   buffer --> OUT

The OTA holds the summing node IN at VREF, so the photocurrent flows through
the selected resistor. Each range has a force gate from the OTA output to its
resistor and a sense gate, which carries no current, from the same resistor
node to the buffer. The gates' resistance therefore stays out of the gain. The
buffer shifts the level up by one PMOS source-gate voltage, so OUT sits near
0.66 V in the dark at tt and rises by the photocurrent times the range.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V; about 284 uA at tt in the dark (``power`` row, less the bench's 10 uA IREF), more at a higher VDD (see Supply under Using the channel)
   * - IN
     - input
     - photodiode; held at VREF while the photocurrent is within full scale
   * - VREF
     - input
     - 0.3 V, the photodiode's reverse bias; drives one OTA gate only
   * - IREF
     - input
     - 10 uA sunk into the bias block; the pin sits near 0.63 V at tt
   * - RANGE
     - input
     - static CMOS level: low selects 100 kOhm, high selects 10 kOhm
   * - OUT
     - output
     - dark level plus photocurrent times the range, into 10 kOhm || 5 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - IREF
     -
     - 10
     -
     - uA
   * - VREF (1 kOhm source in the benches)
     -
     - 0.3
     -
     - V
   * - Photodiode capacitance at IN (with 1 nA leakage)
     -
     - 2.5
     -
     - pF
   * - Full-scale photocurrent, 100 kOhm / 10 kOhm range
     - 0
     -
     - 2.5 / 25
     - uA
   * - Load at OUT, returned to the output's mid-scale level
     -
     - 10 kOhm || 5 pF
     -
     -

The corners are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -20 and 85 C,
rppd and MIM at their wcs corner) and ff_cold and ff_hot (1.32 V, -20 and 85 C,
bcs passives).

Electrical characteristics
--------------------------

From ``bash .ci/run`` on a clean clone, which runs ``make check``:
``signoff run signoff/risefalltia.toml`` at the five corners, transistors with
every block extracted from its layout, and 16 fixed-seed mismatch samples a
corner on the rows that name samples. Min and max are over the corners and
samples, and typ is tt (the mean of its 16 samples where the row ran samples).
A row run once at one corner names that corner and gives typ alone.
``doc/datasheet_table.py`` prints the table from that run's
``spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Runs
     - Netlist
   * - -3 dB bandwidth, 100 kOhm range
     - 1.481
     - 1.837
     - 2.348
     - MHz
     - >= 1
     - 5
     - transistors, blocks extracted
   * - -3 dB bandwidth, 10 kOhm range
     - 6.118
     - 7.814
     - 10.43
     - MHz
     - >= 5
     - 5
     - transistors, blocks extracted
   * - transimpedance of the 100 kOhm range over the 10 kOhm range, with mismatch
     - 9.934
     - 10.01
     - 10.06
     - 
     - >= 9.7 and <= 10.3
     - 80 (80 samples)
     - transistors, blocks extracted
   * - buffer rising slew into the load
     - 12.54
     - 26.49
     - 45.97
     - V/us
     - >= 10
     - 80 (80 samples)
     - transistors, blocks extracted
   * - buffer falling slew into the load
     - 15.04
     - 26.29
     - 40.28
     - V/us
     - >= 10
     - 80 (80 samples)
     - transistors, blocks extracted
   * - buffer rising slew over falling slew
     - 0.799
     - 1.008
     - 1.183
     - 
     - >= 0.7 and <= 1.4
     - 80 (80 samples)
     - transistors, blocks extracted
   * - THD, 100 kOhm range
     - -66.87
     - -66.87
     - -63.75
     - dBc
     - <= -40
     - 5
     - transistors, blocks extracted
   * - THD, 10 kOhm range
     - -66.73
     - -66.73
     - -63.52
     - dBc
     - <= -40
     - 5
     - transistors, blocks extracted
   * - supply rejection to the output at 100 kHz, 100 kOhm range
     - 42.33
     - 49.96
     - 51.87
     - dB
     - >= 34
     - 80 (80 samples)
     - transistors, blocks extracted
   * - supply rejection to the output at 100 kHz, 10 kOhm range
     - 43.14
     - 50.12
     - 52.25
     - dB
     - >= 34
     - 80 (80 samples)
     - transistors, blocks extracted
   * - input-referred noise from 1 kHz to 1 MHz, 100 kOhm range (.noise)
     - 0.6504
     - 0.713
     - 0.7841
     - nA rms
     - <= 1.5
     - 5
     - transistors, blocks extracted
   * - supply power, dark, from a transient, at tt (1.2 V, 27 C)
     - 
     - 352.3
     - 
     - uW
     - <= 400
     - 1
     - transistors, blocks extracted
   * - worst settled transimpedance error against 100 kOhm and 10 kOhm, typical, at tt (1.2 V, 27 C)
     - 
     - 0.857
     - 
     - %
     - <= 5
     - 1
     - transistors, blocks extracted
   * - worst settled transimpedance error against 100 kOhm and 10 kOhm, every corner
     - 0.857
     - 0.857
     - 11.29
     - %
     - <= 15
     - 5
     - transistors, blocks extracted
   * - phase margin of the transimpedance loop, 100 kOhm range
     - 75.53
     - 81.71
     - 82.91
     - deg
     - >= 45
     - 5
     - transistors, blocks extracted
   * - phase margin of the transimpedance loop, 10 kOhm range
     - 64.62
     - 74.59
     - 77.55
     - deg
     - >= 45
     - 5
     - transistors, blocks extracted
   * - buffer overshoot on a 10 mV input step into the load
     - 8.663
     - 11.28
     - 18.21
     - %
     - <= 20
     - 80 (80 samples)
     - transistors, blocks extracted
   * - Verilog-A model against the transistors, -3 dB bandwidth, 100 kOhm range
     - 1.292
     - 1.343
     - 1.577
     - %
     - <= 10
     - 5
     - model against transistors
   * - Verilog-A model against the transistors, -3 dB bandwidth, 10 kOhm range
     - 0.3993
     - 0.6781
     - 2.743
     - %
     - <= 10
     - 5
     - model against transistors
   * - output within 5 mV after a 50 mV supply step with a 1 ns edge
     - 0.006957
     - 0.009569
     - 0.01479
     - us
     - <= 1 (stretch)
     - 5
     - transistors, blocks extracted
   * - output within 1% after a range change
     - 0.2699
     - 0.3905
     - 0.5098
     - us
     - <= 2 (stretch)
     - 5
     - transistors, blocks extracted
   * - full-scale photocurrent pulse with 1 ns edges, 100 kOhm range, overshoot or undershoot at OUT, worse edge
     - 0
     - 3.169e-09
     - 2.128e-08
     - %
     - <= 10
     - 5
     - transistors, blocks extracted
   * - full-scale photocurrent pulse with 1 ns edges, 10 kOhm range, overshoot or undershoot at OUT, worse edge
     - 0.7805
     - 1.958
     - 6.147
     - %
     - <= 10
     - 5
     - transistors, blocks extracted
   * - full-scale photocurrent pulse, 100 kOhm range, settling to 1% of the step, slower edge
     - 0.2999
     - 0.3982
     - 0.5049
     - us
     - <= 0.75
     - 5
     - transistors, blocks extracted
   * - full-scale photocurrent pulse, 10 kOhm range, settling to 1% of the step, slower edge
     - 0.1041
     - 0.1275
     - 0.1593
     - us
     - <= 0.25
     - 5
     - transistors, blocks extracted
   * - 10 kOhm loop phase margin, lowest of dark, mid-scale and full scale
     - 64.62
     - 74.59
     - 77.55
     - deg
     - >= 60
     - 5
     - transistors, blocks extracted
   * - supply power, dark, held to its earlier figure, at tt (1.2 V, 27 C)
     - 
     - 352.3
     - 
     - uW
     - <= 353.5
     - 1
     - transistors, blocks extracted
   * - extracted buffer, ss, 1.32 V, -20 C, wcs passives, rising slew into the load
     - 32.94
     - 
     - 35.06
     - V/us
     - >= 10
     - 16 (16 samples)
     - transistors, blocks extracted
   * - extracted buffer, ss, 1.32 V, -20 C, wcs passives, falling slew into the load
     - 31.15
     - 
     - 32.58
     - V/us
     - >= 10
     - 16 (16 samples)
     - transistors, blocks extracted
   * - extracted buffer, ss, 1.32 V, -20 C, wcs passives, rising slew over falling slew
     - 1.013
     - 
     - 1.113
     - 
     - >= 0.7 and <= 1.4
     - 16 (16 samples)
     - transistors, blocks extracted

The drawn buffer's own configuration, ``signoff/buffer.toml``, holds the
slew rows and the project's rows on the buffer, with the bias block and the
feedback network extracted, in the same run. The slew bench steps OTA_OUT and
the 100 kOhm force node by 250 mV with 1 ns edges, so the step reaches the
buffer through the sense gate alone, and reads the slew from 20 to 80% of the
settled step. The step overshoot and the headroom at the
corner's own full scale are stretch rows that are not met (see the design
notes and ``signoff/pending``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Runs
     - Netlist
   * - extracted buffer, rising slew into the load
     - 12.54
     - 26.49
     - 45.97
     - V/us
     - >= 10
     - 80 (80 samples)
     - buffer, bias and feedback extracted
   * - extracted buffer, falling slew into the load
     - 15.04
     - 26.29
     - 40.28
     - V/us
     - >= 10
     - 80 (80 samples)
     - buffer, bias and feedback extracted
   * - extracted buffer, rising slew over falling slew
     - 0.799
     - 1.008
     - 1.183
     - 
     - >= 0.7 and <= 1.4
     - 80 (80 samples)
     - buffer, bias and feedback extracted
   * - extracted buffer, 250 mV steps with 1 ns edges, overshoot of either edge
     - 37.6
     - 41.25
     - 50.48
     - %
     - <= 10 (stretch)
     - 80 (80 samples)
     - buffer, bias and feedback extracted
   * - extracted buffer, VDD - OUT with SENSE at the corner's own full scale
     - 0.07412
     - 0.2945
     - 0.5247
     - V
     - >= 0.12 (stretch)
     - 80 (80 samples)
     - buffer, bias and feedback extracted
   * - extracted buffer, OUT - X in the dark
     - 0.1987
     - 
     - 0.2577
     - V
     - >= 0.15
     - 32 (32 samples)
     - buffer, bias and feedback extracted
   * - drawn buffer, bounding box
     - 9791
     - 9791
     - 9791
     - um2
     - <= 10000
     - 1
     - layout
   * - extracted buffer, ss, 1.32 V, -20 C, wcs passives, rising slew into the load
     - 32.94
     - 
     - 35.06
     - V/us
     - >= 10
     - 16 (16 samples)
     - buffer, bias and feedback extracted
   * - extracted buffer, ss, 1.32 V, -20 C, wcs passives, falling slew into the load
     - 31.15
     - 
     - 32.58
     - V/us
     - >= 10
     - 16 (16 samples)
     - buffer, bias and feedback extracted
   * - extracted buffer, ss, 1.32 V, -20 C, wcs passives, rising slew over falling slew
     - 1.013
     - 
     - 1.113
     - 
     - >= 0.7 and <= 1.4
     - 16 (16 samples)
     - buffer, bias and feedback extracted

The model rows compare the Verilog-A model's -3 dB bandwidth with the
transistors' at each corner. Both come from the ``model`` bench of the same
run:

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 kOhm, transistors (MHz)
     - model (MHz)
     - error (%)
     - 10 kOhm, transistors (MHz)
     - model (MHz)
     - error (%)
   * - tt
     - 1.84
     - 1.86
     - +1.3
     - 7.8
     - 7.85
     - +0.7
   * - ss_cold
     - 1.48
     - 1.5
     - +1.5
     - 6.11
     - 6.28
     - +2.7
   * - ss_hot
     - 1.51
     - 1.54
     - +1.6
     - 6.49
     - 6.54
     - +0.7
   * - ff_cold
     - 2.29
     - 2.32
     - +1.3
     - 9.75
     - 9.79
     - +0.4
   * - ff_hot
     - 2.35
     - 2.38
     - +1.6
     - 10.4
     - 10.3
     - -1.1

Figures without a limit, from ``signoff sim signoff/risefalltia.toml
overload`` (nominal, five corners, transistors with every block extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Max
     - Worst at
   * - VDD - OUT while 20 uA overloads the 100 kOhm range
     - 29 mV
     - 71 mV
     - 
   * - IN while 20 uA overloads the 100 kOhm range
     - -0.37 V
     - -0.16 V
     - ss_cold (lowest)
   * - Recovery to within 2.5 mV after switching back to 10 kOhm
     - 0.17 us
     - 0.26 us
     - ss_hot

Curves
------

.. figure:: transimpedance.png

   Transimpedance of both ranges at the five corners, with the -3 dB points
   marked (``make curves``: ``signoff sim signoff/risefalltia.toml ac
   --samples 0``, transistors with every block extracted).

.. figure:: ripple.png

   Supply rejection from 10 kHz to 10 MHz, the worst of dark, mid-scale and
   full scale at each frequency (``make ripple``). The lines are the fitted
   model at each corner; the dots are the transistors' own figure at
   100 kHz (``psrr`` bench, nominal, every block extracted). The model's
   rejection falls under 34 dB from 0.56 MHz up at ss_cold and from 4.5 MHz
   up at ff_cold, and reaches 9 to 22 dB at 10 MHz.

.. figure:: slew.png

   The buffer's output for 250 mV input steps with 1 ns edges into
   10 kOhm || 5 pF at tt, ss_cold and ff_cold (``make curves``: ``slew``
   bench, nominal, every block extracted, the step on the 100 kOhm force
   node and OTA_OUT, through the sense gate). The rise passes its level by
   6% (ss_cold) to 36% (ff_cold), where the boost still pulls when OUT
   arrives, and the fall by 40 to 47% of the step (read from the same runs
   with the slew bench's overshoot measure, each edge), because the
   follower's drain node winds up against the pull-down limit on a falling
   step; see the design notes. The channel's own edges are slower, so the
   photocurrent pulses below pass their level by far less.

.. figure:: pulse.png

   Full-scale photocurrent pulses with 1 ns edges on both ranges at the five
   corners, rising and falling edge (``make curves``: ``pulse`` bench,
   nominal, transistors with every block extracted). The 10 kOhm range
   overshoots most at ff_hot, where the loop has its lowest phase margin:
   6.15% nominal, and 4.8 to 10.3% in 16 fixed-seed samples (``signoff sim
   bench/design.toml pulse --corner ff_hot --samples 16``; listed in
   ``signoff/pending``). Each 10 kOhm edge first kicks OUT the wrong way by a few mV, through C10
   before the loop responds.

.. figure:: noise.png

   Input-referred noise current density on the 100 kOhm range in the dark
   (``make curves``: ``noise`` bench, transistors with every block
   extracted). The integrated noise from 1 kHz to 1 MHz is 0.65 to 0.78 nA
   rms (``.ci/run``).

Layout
------

The channel is delivered as one cell, ``risefalltia``, drawn by
``layout/risefalltia.py`` from the four block cells. Its pins are labelled on
Metal4 tracks of the routing channel along its lower edge, and VDD and VSS are
4 um straps there with a row of substrate ties under VSS. The photodiode must
reach IN from above or from its track, without running beside VDD, OUT or a
clocked line: 30 fF from VDD into IN costs about 54 dB of rejection at 100 kHz
on the 100 kOhm range. The cell uses Metal1 to Metal5 and TopMetal1 (MIM top
plates) and leaves TopMetal2 free for the chip's supply.

.. figure:: risefalltia_layout.png

   The whole channel: bias, OTA, feedback network (mirrored) and buffer from
   left to right, with the routing channel below (``make plot``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - bias
     - 30.40 x 73.24
     - 2,227
   * - ota
     - 46.61 x 77.88
     - 3,630
   * - feedback
     - 86.50 x 94.15
     - 8,144
   * - buffer
     - 103.41 x 94.68
     - 9,791
   * - risefalltia (top)
     - 289.65 x 131.51
     - 38,092

The areas are the bounding boxes that signoff's LVS reports for each cell
(``CELL.area_um2``, ``.ci/run``). The blocks fill 62% of the top; the rest is
the routing channel, about 37 um high, and the room above the shorter blocks.

.. figure:: buffer_layout.png

   The drawn buffer core with its bias mirrors (``layout/buffer.py``,
   ``make plot``).

Long records on the model
-------------------------

``make ripple`` fits the model at the five corners and runs its supply
rejection on both ranges at dark, mid-scale and full scale, beside the
transistors' own at 100 kHz (every block extracted, nominal). At 100 kHz the
worst state agrees with the transistors within 2.6 dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Model at 100 kHz, worst state (dB)
     - Transistors at 100 kHz (dB)
     - Difference (dB)
     - Model's lowest, at 10 MHz (dB)
   * - tt
     - 100 kOhm
     - 50.1 (dark)
     - 49.9
     - +0.2
     - 17.8
   * - tt
     - 10 kOhm
     - 50.0 (dark)
     - 50.1
     - -0.1
     - 19.1
   * - ss_cold
     - 100 kOhm
     - 46.3 (full)
     - 48.9
     - -2.6
     - 8.9
   * - ss_cold
     - 10 kOhm
     - 45.6 (full)
     - 45.2
     - +0.4
     - 9.3
   * - ss_hot
     - 100 kOhm
     - 47.9 (mid)
     - 46.7
     - +1.2
     - 9.9
   * - ss_hot
     - 10 kOhm
     - 47.8 (mid)
     - 47.7
     - +0.2
     - 10.6
   * - ff_cold
     - 100 kOhm
     - 50.2 (dark)
     - 50.1
     - +0.1
     - 22.1
   * - ff_cold
     - 10 kOhm
     - 50.2 (dark)
     - 50.2
     - +0.0
     - 24.4
   * - ff_hot
     - 100 kOhm
     - 45.0 (dark)
     - 45.0
     - -0.0
     - 18.6
   * - ff_hot
     - 10 kOhm
     - 44.9 (dark)
     - 44.9
     - +0.1
     - 21.3

Where the rejection is high (dark and mid-scale at ss_cold, 54 to 63 dB),
the OTA's and the buffer's paths partly cancel, and the model differs from the
transistors by up to 11.5 dB there (65.3 against 53.8 dB at ss_cold,
100 kOhm, dark).

``make range-records`` runs 48 range switches (24 each way) and 48
photocurrent steps between dark, mid-scale and full scale of the 100 kOhm
range, 5 us apart, on the model at each corner, fitted with every block
extracted (2026-12-26). Photocurrent edges are 1 ns
and the range pin's edges 10 ns through its 1 kOhm. Settling is to within
2.5 mV (1% of full scale) of the next level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest switch (us)
     - Slowest photocurrent step (us)
     - Largest pass of the new level (mV)
     - Below dark on a switch
     - Overload recovery (us)
   * - tt
     - 0.404
     - 0.395
     - 25.52
     - 0.86 mV below dark
     - 0.195
   * - ss_cold
     - 0.514
     - 0.506
     - 23.24
     - none (static level 22.79 mV above the band)
     - 0.212
   * - ss_hot
     - 0.506
     - 0.496
     - 29.94
     - none (static level 27.73 mV above the band)
     - 0.230
   * - ff_cold
     - 0.315
     - 0.307
     - 22.95
     - 1.12 mV below dark
     - 0.165
   * - ff_hot
     - 0.303
     - 0.294
     - 31.34
     - 8.56 mV below dark
     - 0.223

Every large excursion comes from switching from 100 kOhm to 10 kOhm at full
scale, where OUT drops by 225 mV and passes its new level. Switches to
100 kOhm do not overshoot. At ss_cold and ss_hot the full-scale level itself
sits 273 to 278 mV above dark, because R100 is 9 to 11% high there. The model
holds the rise boost as a small-signal path only and has no first-stage
slewing, so it does not show the part of a fast photocurrent step's overshoot
that the boost's large-step action adds. The model
was not run on the pulse bench; the ``pulse`` rows give the transistors'
figure.

Using the channel
-----------------

VREF
   Set VREF to 0.3 V. It reverse-biases the photodiode and drives only one
   OTA gate, so a high-impedance reference (1 kOhm in the benches) is enough.
   The dark output level follows VREF one for one.

IREF
   Sink 10 uA into IREF from a reference outside the IP; the pin sits near
   0.63 V at tt. Every bias current in the channel follows it, so its
   tolerance goes straight into the power and the buffer's slew.

RANGE
   RANGE is a static CMOS input: low selects 100 kOhm, high selects
   10 kOhm. A switch with photocurrent flowing settles within 0.52 us
   (``range_switch`` row, transistors) and 0.30 to 0.51 us over many switches
   on the model. Switching to 10 kOhm at full scale passes the new level by
   up to 31 mV (model).

Load
   The channel is specified into 10 kOhm || 5 pF returned to the output's
   mid-scale level. The buffer sources and sinks its slew currents (about
   65 to 230 uA, ``model`` bench fits) into that load. A heavier capacitive
   load slows the edges in proportion; a load returned far from mid-scale
   takes headroom from M4 at full scale.

Supply
   The dark supply current rises with VDD, because the buffer's idle current
   follows the supply (81 to 258 uA over the corners, ``make blocks``), so the
   power at 1.32 V is well above the tt figure. With IREF's 10 uA, the dark
   power is 352 uW at tt, 457 uW at tt and 1.32 V, 243 and 255 uW at ss_hot
   and ss_cold, and 487 and 536 uW at ff_hot and ff_cold (``signoff sim
   signoff/risefalltia.toml power``, ``--at vdd=1.32`` for tt at 1.32 V,
   transistors, blocks extracted, nominal). Budget the supply from the
   1.32 V figures.

   The rejection is 42 dB or more at 100 kHz with mismatch (``psrr`` row),
   but it falls with frequency: the model puts it under 34 dB from 0.56 to
   4.5 MHz up, depending on the corner. Decouple VDD locally, or keep the
   logic's clock and its harmonics off this supply above a few MHz.

Overload
   Photocurrent beyond full scale drives OUT to within 29 to 71 mV of VDD,
   and IN leaves VREF and falls to between -0.16 and -0.37 V with the
   benches' ideal photocurrent. A real photodiode, its anode on VSS, is
   forward-biased there and carries the excess. The channel comes back
   within 2.5 mV of its level 0.17 to 0.26 us after the overload ends (here,
   after switching back to 10 kOhm with 20 uA flowing).

Model
-----

``model/risefalltia.va`` compiles with ``openvaf`` (``make model``). Its
parameters are fitted at one corner by the ``model`` bench, which writes the
fitted card as ``model/model.inc`` in its run folder. It holds the rise
boost's small-signal path from the OTA's output into the buffer, fitted as a
high-pass with a further pole, and lets that path give at most 40 mV on a
falling edge, where the boost device can lose only its idle current (a fixed
value, not fitted). It does not hold the boost's large-step action on a
rising edge, which adds to a fast step's overshoot, or the OTA's change with
its output current beyond the 10 kOhm range's mid-scale, where it is fitted.
