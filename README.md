# RiseFallTIA

RiseFallTIA is a dual-range photocurrent transimpedance channel for IHP SG13G2.
A photodiode current is turned into a voltage on a 100 kOhm or a 10 kOhm range,
selected by a static pin, and a class-AB flipped-voltage-follower buffer drives
the sampling stage after it with rising and falling edges of nearly equal speed.
The channel runs from one 1.08 to 1.32 V supply that clocked logic shares, from
-20 to 85 C, with no trim.

```
  IREF 10 uA --> bias --(VBN VBNC VBP VBPC)--> ota
                   +------------ IBUF -----------------------------> buffer
                 +------------- feedback (RANGE) ---------------+
                 |  R100 || C100, R10 || C10, force and sense    |
                 +-----^---------------------^-----------+-------+
                       | IN                  | OTA_OUT   | SENSE
  photodiode ----------+--> ota (-) ---------+- FORCE ->v
  VREF 0.3 V --------------> ota (+)                   buffer --> OUT
```

The OTA holds the summing node IN at VREF, so the photocurrent flows through the
selected rppd resistor. Each range has a force gate from the OTA output to its
resistor and a sense gate, which carries no current, from the same resistor node
to the buffer, so the gates' resistance stays outside the gain. The buffer
shifts the level up by one PMOS source-gate voltage. Its input follower M2
drives the pull-down M1 and, through the source follower M3, the pull-up M4, so
both edges see nearly the same loop gain. A series NMOS whose gate comes from a
replica of M4 at full drive limits the pull-down current and sets the falling
edge. On a rising step a boost device, coupled through 0.8 pF from the OTA's
output (the buffer's FORCE port, so that the sense gate carries no current) and
biased nearly off in the dark, pulls the follower's drain node down at once, so
M4 at full drive sets the rising edge. Its gate returns to rest through 18.75
kOhm and a triode NMOS gated by VDD within about 30 ns, so the boost has let go
by the time OUT arrives; the NMOS raises the gate's rest at the high supply,
where the fall is fastest. Both edges are then set by M4 and its replica, and
they track each other over corners and mismatch.

## Layout

Each block is drawn by its own klayout.db script from the kit's PCells, and
`layout/risefalltia.py` places the four cells in a row and wires their port
trunks through a channel of Metal4 tracks below them, with VDD and VSS as 4 um
straps and a row of substrate ties under VSS. The feedback network is
mirrored so that its trunks face the OTA's, which keeps the summing node IN and
OTA_OUT short. IN runs on the channel's first track, 32 um long between the
OTA's and the feedback network's trunks, with VREF beside it and VDD eleven
tracks below. Thirteen drops of other nets cross it there, two of them VDD's,
and the flat extraction of the whole channel has 0.25 fF from VDD into IN in
all (`signoff extract signoff/channel.toml risefalltia`). Coupling alone
limits the 100 kOhm range's rejection at 100 kHz to about 54 dB at 30 fF, so
0.25 fF leaves it near 95 dB. Every bench simulates the blocks
from their extracted netlists (capacitance only) with the parallel fingers of
each device merged.

![channel layout](doc/risefalltia_layout.png)

| Cell | Script | Size (um) | Area (um2) | Matching |
|---|---|---|---|---|
| bias | `layout/bias.py` | 30.40 x 73.24 | 2,227 | NMOS and PMOS mirror units sharing source diffusions between dummies, the cascodes between dummies, rppd references as upright segments in series, four 10 um bypass MIMs stacked beside them |
| ota | `layout/ota.py` | 46.61 x 77.88 | 3,630 | input pair ABBA twice in two-finger units with dummies, in an n-well tied to TAIL; folding sinks and the mirror each around a shared source between dummies; Miller MIM and nulling rppd above the output device |
| feedback | `layout/feedback.py` | 86.50 x 94.15 | 8,144 | 20 units of R100 and 2 of R10 in one array of identical upright rppd segments, R10 in the middle, a dummy at each end; C100 and C10 MIMs; gates and range inverters above the array |
| buffer | `layout/buffer.py` | 103.41 x 94.68 | 9,791 | M1 and M3 unit fingers in one common-centroid row with dummies, mirrors interdigitated with dummies, cascodes interdigitated |
| risefalltia | `layout/risefalltia.py` | 289.65 x 131.51 | 38,092 | the four cells, the routing channel and the supply straps |

The areas are the bounding boxes that signoff's LVS reports
(`CELL.area_um2`). Each cell is DRC clean in the kit's deck and matches its
schematic, and the top matches `circuit/risefalltia.spice` with the blocks'
own files. The project's rule check (`make rules`) runs on every cell and on
the top.

`doc/datasheet.rst` is written for a designer who places the channel: pins,
conditions, characteristics over the corners, curves, the model's long records
and usage notes.

## Results

Every figure below is from `bash .ci/run` on a clean clone, with `../shared`
beside it and an empty HOME, on 2026-12-26 at commit 6a81da1, which took
19 min 4 s on 8 cores. It runs `make check`: the pytest tests, the model's compilation,
the rule check on every drawn cell, and `signoff run` on each configuration
in `signoff/` at the five corners, tt (1.2 V, 27 C), ss_cold and ss_hot
(1.08 V, -20 and 85 C, wcs passives), ff_cold and ff_hot (1.32 V, -20 and
85 C, bcs passives). The channel's configuration, `signoff/risefalltia.toml`,
simulates all four blocks from their extracted layouts (capacitance only,
parallel fingers merged) with the wiring between them estimated
(`bench/wiring.inc`), and `signoff/channel.toml` simulates the whole channel
extracted flat from its top layout. The rows marked with samples ran 16
fixed-seed mismatch samples at each corner. Worst is the worst figure over the corners and samples, and Where says where
it fell. The model rows compare the fitted Verilog-A model's bandwidth with
the transistors'. The rows after range_switch_settling are the project's own
targets past the specification. The tables are printed by
`doc/results_table.py` from each run's `spec/table.md`.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| bandwidth_100k | >= 1 MHz | 1.48 MHz | ss_cold | blocks extracted | met |
| bandwidth_10k | >= 5 MHz | 6.12 MHz | ss_cold | blocks extracted | met |
| gain_ratio | >= 9.7 and <= 10.3 | 9.93 | ff_cold sample 14 | blocks extracted | met |
| slew_rise | >= 10 V/us | 12.5 V/us | ss_hot sample 2 | blocks extracted | met |
| slew_fall | >= 10 V/us | 15 V/us | ss_cold sample 3 | blocks extracted | met |
| slew_ratio | >= 0.7 and <= 1.4 | 0.799 | ss_hot sample 2 | blocks extracted | met |
| thd_100k | <= -40 dBc | -63.7 dBc | ff_hot | blocks extracted | met |
| thd_10k | <= -40 dBc | -63.5 dBc | ss_cold | blocks extracted | met |
| psrr_100k | >= 34 dB | 42.3 dB | ss_hot sample 10 | blocks extracted | met |
| psrr_10k | >= 34 dB | 43.1 dB | ss_hot sample 10 | blocks extracted | met |
| noise_100k | <= 1.5 nA rms | 0.784 nA rms | ff_hot | blocks extracted | met |
| power | <= 400 uW | 352 uW | tt | blocks extracted | met |
| function_typical | <= 5 % | 0.857 % | tt | blocks extracted | met |
| function_corners | <= 15 % | 11.3 % | ff_cold | blocks extracted | met |
| stability_100k | >= 45 deg | 75.5 deg | ff_hot | blocks extracted | met |
| stability_10k | >= 45 deg | 64.6 deg | ff_hot | blocks extracted | met |
| stability_buffer | <= 20 % | 18.2 % | ff_hot sample 14 | blocks extracted | met |
| model_bandwidth_100k | <= 10 % | 1.58 % | ff_hot | model | met |
| model_bandwidth_10k | <= 10 % | 2.74 % | ss_cold | model | met |
| supply_step_settling | <= 1 us | 0.0148 us | ss_hot | blocks extracted | met (stretch) |
| range_switch_settling | <= 2 us | 0.51 us | ss_cold | blocks extracted | met (stretch) |
| pulse_overshoot_100k | <= 10 % | 2.13e-08 % | ff_hot | blocks extracted | met |
| pulse_overshoot_10k | <= 10 % | 6.15 % | ff_hot | blocks extracted | met |
| pulse_settling_100k | <= 0.75 us | 0.505 us | ss_cold | blocks extracted | met |
| pulse_settling_10k | <= 0.25 us | 0.159 us | ss_hot | blocks extracted | met |
| stability_10k_margin | >= 60 deg | 64.6 deg | ff_hot | blocks extracted | met |
| power_held | <= 353.5 uW | 352 uW | tt | blocks extracted | met |
| slew_rise_ss_high_supply | >= 10 V/us | 32.9 V/us | ss_cold vdd=1.32 sample 4 | blocks extracted | met |
| slew_fall_ss_high_supply | >= 10 V/us | 31.2 V/us | ss_cold vdd=1.32 sample 11 | blocks extracted | met |
| slew_ratio_ss_high_supply | >= 0.7 and <= 1.4 | 1.11 | ss_cold vdd=1.32 sample 11 | blocks extracted | met |

Each drawn cell's own configuration holds its locked row on that cell
extracted, with the blocks it does not list from their schematics (the
buffer's slew bench includes the bias block's and the feedback network's
extracted netlists), and the channel's holds the whole channel extracted flat
from its top layout. Every
one is DRC clean in the kit's deck and matches its schematic in LVS.

| Configuration | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| `signoff/ota.toml` | stability_10k | >= 45 deg | 65.3 deg | ff_hot | met |
| `signoff/feedback.toml` | gain_ratio | >= 9.7 and <= 10.3 | 9.9 | ff_cold sample 13 | met |
| `signoff/bias.toml` | function_corners | <= 15 % | 11.3 % | ff_cold | met |
| `signoff/bias.toml` | area (the project's own) | <= 2800 um2 | 2,226 um2 | the bounding box of bias | met |
| `signoff/channel.toml` | function_typical | <= 5 % | 0.857 % | tt | met |
| `signoff/channel.toml` | psrr_100k | >= 34 dB | 45 dB | ff_hot | met |

The drawn buffer's own configuration, `signoff/buffer.toml` (16 samples a
corner, bias block and feedback network extracted; the rows after slew_ratio
are the project's own):

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| slew_rise | >= 10 V/us | 12.5 V/us | ss_hot sample 2 | extracted | met |
| slew_fall | >= 10 V/us | 15 V/us | ss_cold sample 3 | extracted | met |
| slew_ratio | >= 0.7 and <= 1.4 | 0.799 | ss_hot sample 2 | extracted | met |
| step_overshoot | <= 10 % | 50.5 % | ss_cold sample 9 | extracted | missed (stretch) |
| headroom_full_scale | >= 0.12 V | 0.0741 V | ss_cold sample 4 | extracted | missed (stretch) |
| window_dark | >= 0.15 V | 0.199 V | ff_hot sample 11 | extracted | met |
| area | <= 10000 um2 | 9.79e+03 um2 | the bounding box of buffer | extracted | met |
| slew_rise_ss_high_supply | >= 10 V/us | 32.9 V/us | ss_cold vdd=1.32 sample 4 | extracted | met |
| slew_fall_ss_high_supply | >= 10 V/us | 31.2 V/us | ss_cold vdd=1.32 sample 11 | extracted | met |
| slew_ratio_ss_high_supply | >= 0.7 and <= 1.4 | 1.11 | ss_cold vdd=1.32 sample 11 | extracted | met |

Five configurations of the single-ended channel end SIGNOFF PASS. The
channel's own, `signoff/risefalltia.toml`, passes every row and ends SIGNOFF
OPEN, because one of its three planted faults, the narrow 10 kOhm sense gate,
is no longer caught (see below); it stands in `signoff/pending`. Two of the
project's own stretch rows are missed and stand there too with their reasons:
the buffer's 250 mV step overshoot, where the fall undershoots because the
follower's drain node winds up against the pull-down limit, and the headroom
at ss_cold's own full scale. The list also holds two corner crossings and
the 10 kOhm pulse at ff_hot with mismatch (below), the tool row for the
kit's LU.b and wide-metal deck code, for which the project's own rule check
(`make rules`) stands in (it finds the farthest N+ area 13.2 um from a substrate tie, in the
bias block and so in the top, and no wide-metal space under its rule), and
the fully differential channel's open items (below). Of the CI run's 19 min
4 s, the fully differential channel's rows took 9 min 24 s and its fault
4 s, the single-ended channel's rows 4 min 20 s and its three faults 2 min
34 s, the five drawn configurations 2 min 31 s together, and the installs,
tests, drawing, extraction and rule check the rest.

The slew rows step OTA_OUT and the 100 kOhm force node by 250 mV with 1 ns
edges, so that the step reaches the buffer through the sense gate alone, as in
the channel, and read the slew from 20 to 80% of the settled step
(`bench/slew.sp`, `bench/post/slew.py`). The bias block and the feedback
network are extracted in both configurations that run it, so the channel's
and the buffer's own give the same slew figures. The rows
slew_rise_ss_high_supply, slew_fall_ss_high_supply and
slew_ratio_ss_high_supply run the same bench at ss, 1.32 V, -20 C with wcs
passives, which the locked corners leave out.

Per corner, from the same run (ranges are over the 16 samples where the
bench ran samples; `doc/corner_table.py` prints the table from each
configuration's `spec/values.csv`):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bw, 100 kOhm (MHz) | 1.84 | 1.48 | 1.51 | 2.29 | 2.35 |
| bw, 10 kOhm (MHz) | 7.81 | 6.12 | 6.5 | 9.77 | 10.4 |
| rise (V/us) | 25.9-27.1 | 12.9-14.3 | 12.5-13.3 | 45-46 | 36.6-37.5 |
| fall (V/us) | 25.8-26.8 | 15-15.8 | 15.1-15.7 | 38.6-40.3 | 31.7-32.9 |
| rise / fall | 0.9663-1.043 | 0.8244-0.941 | 0.799-0.873 | 1.116-1.183 | 1.113-1.173 |
| psrr, 100k (dB) | 48.3-51.9 | 46.1-50.7 | 42.3-51.8 | 49.2-51.3 | 44.2-46 |
| psrr, 10k (dB) | 48.3-52.3 | 43.4-47.2 | 43.1-50.2 | 49.2-51.5 | 44-45.9 |
| psrr, 100k, whole channel extracted flat (dB) | 49.9 | 48.9 | 46.7 | 50.1 | 45 |
| phase margin, 100k / 10k (deg) | 81.7 / 74.6 | 78.4 / 77.5 | 76 / 71.7 | 82.9 / 72.9 | 75.5 / 64.6 |
| phase margin, 10k, OTA configuration (deg) | 75.5 | 78.4 | 72.6 | 73.8 | 65.3 |
| gain ratio, feedback configuration | 9.9033-10.047 | 9.9037-10.048 | 9.9043-10.049 | 9.903-10.047 | 9.9038-10.048 |
| model bandwidth error, 100k / 10k (%) | 1.34 / 0.678 | 1.46 / 2.74 | 1.57 / 0.679 | 1.29 / 0.399 | 1.58 / 1.1 |
| buffer 10 mV step overshoot (%) | 10.3-12.5 | 9.27-12.4 | 8.66-10.2 | 13.9-16.9 | 15.7-18.2 |
| pulse overshoot, 10k (%) | 1.96 | 0.781 | 2.11 | 2.21 | 6.15 |
| pulse settling, 100k / 10k (us) | 0.398 / 0.128 | 0.505 / 0.104 | 0.495 / 0.159 | 0.315 / 0.105 | 0.3 / 0.116 |
| gain error (%) | 0.857 | 8.3 | 10.2 | 11.3 | 9.93 |
| gain error, bias configuration (%) | 0.857 | 8.3 | 10.2 | 11.3 | 9.93 |
| buffer 250 mV step overshoot (%) | 39.5-42.9 | 44.2-50.5 | 37.6-40.2 | 37.7-41.4 | 39.4-43.4 |
| VDD - OUT at the corner's full scale (V) | 0.292-0.298 | 0.0741-0.0812 | 0.141-0.148 | 0.455-0.461 | 0.519-0.525 |

The buffer idles at 148 uA at tt, 88 and 81 uA at ss_cold and ss_hot and 258
and 214 uA at ff_cold and ff_hot (`make blocks`, nominal, every block
extracted). The power row holds at tt alone: the dark power is 457 uW at tt
and 1.32 V, and 243 to 536 uW over the other four corners, the most at
ff_cold (`signoff sim signoff/risefalltia.toml power`, nominal, every block
extracted; the datasheet's Supply note).

Supply rejection and phase margin are the lowest of dark, mid-scale and full
scale on each range. The gain error at the slow and fast corners is mostly the
rppd sheet resistance (wcs +10%, bcs -10%). The power counts IREF's 10 uA,
which the bench draws from the same supply.

Design runs outside CI (`bench/design.toml`, every block extracted, nominal,
2026-12-26): `make bias` holds every bias current within 1.9% of IREF and
every mirror 0.158 V or more above its source rail from 1.0 to 1.32 V at
ss_cold and ss_hot. `make blocks` runs the OTA, feedback and buffer benches at
the five corners, and `make crossings` runs them with ac, thd, noise,
function, slew, stability, psrr and pulse at six crossings: ss 85 C 1.32 V
with bcs and with wcs passives, ff 85 C 1.08 V with wcs and with bcs
passives, ff -20 C 1.32 V with wcs passives and ss 85 C 1.08 V with bcs
passives. At the crossings the bandwidth is 1.45 and 5.89 MHz or more, THD
-64.2 dBc or better, rejection 45.4 dB or more and rise over fall 0.86 to
1.15. Two crossings miss figures and are listed in `signoff/pending`. At ss
85 C 1.08 V with bcs passives the 10 kOhm loop keeps 58.3 deg against the
project's 60 (57.0 to 60.0 deg in 16 fixed-seed samples); its 10 kOhm pulse
overshoots by 8.7% (9.7% at most in the samples). At ff 85 C 1.08 V with bcs
passives the 10 kOhm pulse overshoots by 9.2% and the buffer's 10 mV step by
19.5%, but in 16 samples by up to 13.8% against the project's 10% and 20.3%
against the specification's 20%; that loop keeps 62.2 deg (60.8 deg or more
in the samples). The pulse's excess there is on the rising edge, in samples
2, 7, 9 and 14, the same four that lead at ff_hot, where the 10 kOhm pulse,
a nominal row at 6.15%, reaches 4.8 to 10.3% in 16 samples (`signoff sim
bench/design.toml pulse --corner ff_hot --samples 16`). Its cause is not
traced yet. The samples at the crossings come from `signoff sim
bench/design.toml pulse` and `stability` with `--samples 16`. Two OTA
budgets are missed with no row missed: its DC gain falls to 64.2 dB at ff
85 C 1.08 V with wcs passives on the 10 kOhm range at full scale, where its
output-side cascode leaves saturation, and its effective second pole is 2.39,
2.55 and 2.80 times its gain-bandwidth at ff_hot, ff_cold and ff 85 C 1.08 V
with bcs passives on that range at full scale, against 3.
With OUT held at mid-scale and the input 150 mV off balance, the buffer
sources 1.35 to 1.48 times its idle current and sinks 2.27 to 3.68 times it.

## Ports

| Cell | Ports, in order |
|---|---|
| risefalltia | VDD VSS IN VREF IREF RANGE OUT |
| bias | VDD VSS IREF VBN VBNC VBP VBPC IBUF |
| ota | VDD VSS INP INN OUT VBN VBNC VBP VBPC |
| feedback | VDD VSS OTA_OUT IN SENSE RANGE |
| buffer | VDD VSS IN OUT IBIAS FORCE |

RANGE low selects 100 kOhm. The buffer's FORCE port takes OTA_OUT, which
feeds the rise boost. IREF takes 10 uA from a reference outside the IP, and
VREF is 0.3 V.

## Using it

The project needs `signoff`, its sign-off tool, with ngspice, KLayout and the
IHP SG13G2 PDK under `$PDK_ROOT`. Its verdict is the last line of `signoff run`,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that
failed stands in `signoff/pending`, with its reason. On a new machine
`bash .ci/run` installs what the tests use and passes the tests, and
`make channel` then runs the channel.

| Command | What it does |
|---|---|
| `make channel` | draws and extracts every cell, then runs every bench of the channel at tt and prints its figures (`CORNER=ss_cold` for another corner) |
| `make check` | the tests: pytest on the measurement and rule code, the rule check on every drawn cell, then `signoff run` on each configuration in `signoff/` |
| `make sim BENCH=slew CORNER=ff_hot` | one bench at one corner |
| `make layout` | draws the four blocks and the top into `build/gds/`, each with its script in `layout/` |
| `make merged` | extracts each drawn cell with Magic and writes `build/merged/CELL.spice`, the netlist with its parallel fingers merged that every bench holding the cell simulates; run it, or any target that simulates, after editing a layout script or a schematic |
| `make rules` | the project's own LU.b and wide-metal spacing check on every drawn cell and the top |
| `make plot` | redraws `doc/buffer_layout.png` and `doc/risefalltia_layout.png` |
| `make bias` | bias currents and headroom from 1.0 to 1.32 V at ss_cold and ss_hot |
| `make blocks` | the OTA, feedback and buffer benches at the five corners |
| `make crossings` | the block and channel benches at the corner crossings |
| `make model` | compiles `model/risefalltia.va` with `openvaf` into `build/model/` |
| `make ripple` | the model's supply rejection from 10 kHz to 10 MHz at the five corners, beside the transistors' 100 kHz figure |
| `make range-records` | long range-switch records and an overload case on the model at the five corners |
| `make fd` | every bench of the fully differential channel at tt (`CORNER=ss_cold` for another corner) |
| `make rejection` | supply rejection of the fully differential channel, the single-ended channel and two single-ended channels subtracted, at 100 kHz to 10 MHz, tt and ss_cold, nominal and with 16 mismatch samples |
| `make curves` | the datasheet's curves in `doc/` (needs `python3 -m pip install matplotlib`; run `make ripple` first) |

Magic extracts the drawn buffer one finger at a time, about 300 transistors,
and the whole channel about 400. `layout/merge_fingers.py` merges the parallel fingers of each device into one
instance with the finger count as ng, the total width and the summed junction
areas and perimeters, adds the other fingers' outer gate fringe as capacitors
(the kit's model gives a device the fringe of one finger whatever its ng), and
keeps every resistor, MIM and wiring capacitor. The 22 transistors that remain
simulate about seven times faster than the flat netlist and agree with it
within 0.4% on the buffer's edges, and signoff holds the merged netlist to the
schematic and to Magic's wiring capacitance.

## Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the
project, and each must fail a check that passes without it. The figures are
from the same `.ci/run`.

| Fault | Configuration | Must fail | Seen |
|---|---|---|---|
| M2's n-well on VDD instead of OUT, in the schematic and the layout script | `signoff/risefalltia.toml` | psrr_100k | 16.1 to 17.6 dB in all 80 samples |
| the OTA's output-stage current source drawn with three units instead of six, in the schematic and the layout script | `signoff/risefalltia.toml` | stability_10k_margin | phase margin 39.5 to 44.9 deg at the five corners |
| the 10 kOhm sense gate drawn as one contacted 0.3 um finger in each half, in the schematic and the layout script | `signoff/risefalltia.toml` | model_bandwidth_10k | not caught: model error 1.4 to 6.1% at the five corners (listed in `signoff/pending`) |
| one M1 drain finger left without its via to the d1 strap | `signoff/buffer.toml` | lvs | 12 layout devices against 11 |
| the NMOS half of the 10 kOhm sense gate drawn with its far column on OTA_OUT, the force gate's other side, instead of on F10 | `signoff/feedback.toml` | lvs | OTA_OUT holds one NMOS source or drain more than the schematic's, and F10 one fewer |
| the common-mode error pair's inputs swapped in `circuit/cmfb.spice` | `signoff/risefalltia_fd.toml` | window_bottom | OUTN - x 5 to 26 mV at the five corners |

The two circuit faults on the OTA and the feedback network patch the layout
script as well as the schematic, because every bench simulates the drawn
blocks: a schematic alone would no longer change what is simulated. The halved
OTA output bias leaves the loop 39.5 to 44.9 deg, so it fails the locked 45
deg row and the project's 60 deg row at all five corners. The halved OTA bias
was planned as the fault that the model cannot follow, but the model follows
it: at tt the transistors' 10 kOhm bandwidth moves from 10.5 to 12.1 MHz and
the model's to 12.0 MHz (`signoff sim` of the `model` bench with the patch
applied, five corners, before the blocks were drawn). The narrow sense gate
was the fault that the model missed while the boost capacitor loaded SENSE,
because the model holds the buffer's input capacitance at its 10 MHz value
(case 20 of `doc/design_review.rst`). Since that capacitor moved to FORCE, the
sense gate drives only the buffer's input (36 to 58 fF), the narrow gate
barely moves the bandwidth, and the fault is no longer caught; it stays in as
a listed miss. It was drawn at the kit's 0.15 um minimum before the feedback
network was drawn; the PCell moves its gate at that width, so the drawn fault
uses the narrowest contacted finger. The sense tap on the wrong side of the
force gate would put the force gate's drop into the gain; LVS sees it as a
source or drain moved from F10 to OTA_OUT.

## Model

`model/risefalltia.va` is a continuous-time Verilog-A model of the whole
channel, with the same pins as the transistor top cell. It holds the OTA as a
DC gain, a dominant pole, a pole pair and the compensation zero, with an output
stage that sources at most its bias current and an input-referred supply path;
both ranges' resistors, capacitors, force and sense gates; and the buffer as its
level shift, a second-order response, its output resistance and its rising and
falling current limits, with a supply path at dark, mid-scale and full scale,
and the rise boost's small-signal path from the OTA's output.
The `model` bench (`bench/fit_model.py`) simulates the OTA, feedback and buffer
blocks on the corner's own netlist, every block extracted, fits the model's
parameters to them (`model/fit.py`), compiles the model with `openvaf`, and
compares its -3 dB bandwidth on both ranges with the transistor channel's on
the same AC bench. It prints the fitted parameters beside the two errors.

`make ripple` and `make range-records` use the fitted model for the records
too long for CI, and `doc/datasheet.rst` gives their results. Both ran on
2026-12-26 at the five corners with every block extracted, and exited 0. At
100 kHz the model's worst rejection agrees with the transistors' within
2.6 dB, and at the slow corners it falls under 34 dB from 0.56 to 0.79 MHz up
(model). Over 48 range switches and 48 photocurrent steps a corner, every
event settles to 2.5 mV within 0.51 us (model).

## Fully differential version

The fully differential channel serves where supply ripple from the readout's
clock, at 1 to 10 MHz, matters more than area. The photodiode sits on INP and a
matched dark photodiode (or a capacitor of the same value) on INN. Each input
has its own feedback network, the single-ended `feedback` cell unchanged, and
both take the one RANGE pin. A fully differential two-stage OTA drives the two
networks, a common-mode block holds the mean of the OTA outputs at VREF, and a
lean class-AB buffer on each sense node drives OUTP and OUTN. The differential
output OUTP - OUTN is Iph x Rk, the single-ended channel's transimpedance, and
ripple that reaches both halves alike turns into common mode, which the
sampling stage rejects. It is a first cut: every block is a schematic (the
feedback network is simulated from its extracted layout), and none of the new
blocks is drawn.

```
  IREF --> bias_fd --(VBN VBNC VBP VBPC)--> ota_fd, cmfb;  IBUFP, IBUFN --> the two buffers

            +------------------ feedback A (RANGE) ------------------+
            |                                                         |
  photodiode --> INP --+                         +--> OTA_OUTP ------+--> SENSEP --> buffer_lean --> OUTP
                       +--> ota_fd (VCMC) -------+
  dark photodiode --> INN --+                    +--> OTA_OUTN ------+--> SENSEN --> buffer_lean --> OUTN
            |                                                         |
            +------------------ feedback B (RANGE) ------------------+

  cmfb: mean of OTA_OUTP and OTA_OUTN against VREF --> VCMC
```

The common-mode loop holds the OTA outputs' mean at VREF, 0.39 V, so the
inputs sit at VREF less half the full-scale swing (0.265 V at full scale,
tt), and at full scale SENSEP sits near 0.515 V and SENSEN near 0.265 V. The
OTA's folding sinks are split into a fixed part, under the top sources'
current at every corner, and units on VCMC, so that the channel cannot rest
with both outputs at VDD. buffer_lean keeps the single-ended buffer's
follower, pull-down limit and compensation at about a third of its idle
current, but its pull-up gate rests on its own mirror and follows the
follower's drain through 1 pF (the capacitive level shifter of the class-AB
FVF in "Class-AB CMOS voltage follower with symmetric slew rate", section
1.3), which keeps M4 in saturation at the top of its swing. OUT can then
source only M4's bias at DC, about 36 uA at ss_cold, against under 7 uA that
the bench's loads draw. `doc/design_notes.rst` ("Fully differential channel,
first cut") gives each block's operating point.

| Cell | Ports, in order |
|---|---|
| risefalltia_fd | VDD VSS INP INN VREF IREF RANGE OUTP OUTN |
| bias_fd | VDD VSS IREF VBN VBNC VBP VBPC IBUFP IBUFN |
| ota_fd | VDD VSS INP INN OUTP OUTN VCMC VBN VBNC VBP VBPC |
| cmfb | VDD VSS OUTP OUTN VREF VCMC VBN VBP |
| feedback | VDD VSS OTA_OUT IN SENSE RANGE (two instances) |
| buffer_lean | VDD VSS IN OUT IBIAS |

VREF is 0.39 V, and IREF takes 10 uA as in the single-ended channel. The
benches in `bench/fd/` are the differential twins of the single-ended decks,
with each output's load, 10 kOhm in parallel with 5 pF, returned to that
output's own mid-scale level.

`signoff/risefalltia_fd.toml` holds every row of the specification read on
the differential output, with function, both differential loops and the
common-mode loop. Its figures are from the same clean-clone run as the
single-ended channel's (commit 6a81da1, five corners, 16 fixed-seed
mismatch samples a corner where a row has samples), with bias_fd, ota_fd,
cmfb and buffer_lean from their schematics and the feedback network from its
extraction. The rows after range_switch_settling are the project's own. The
configuration ends SIGNOFF OPEN, and everything it leaves open stands in
`signoff/pending`:

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| bandwidth_100k | >= 1 MHz | 1.46 MHz | ss_cold | schematic, feedback extracted | met |
| bandwidth_10k | >= 5 MHz | 5.39 MHz | ss_cold | schematic, feedback extracted | met |
| gain_ratio | >= 9.7 and <= 10.3 | 10.1 | ss_hot sample 10 | schematic, feedback extracted | met |
| slew_rise | >= 10 V/us | 13 V/us | ss_hot sample 6 | schematic, feedback extracted | met |
| slew_fall | >= 10 V/us | 13.2 V/us | ss_hot sample 6 | schematic, feedback extracted | met |
| slew_ratio | >= 0.7 and <= 1.4 | 0.953 | ss_cold sample 5 | schematic, feedback extracted | met |
| thd_100k | <= -40 dBc | -73.3 dBc | ss_hot | schematic, feedback extracted | met |
| thd_10k | <= -40 dBc | -69.7 dBc | ss_hot | schematic, feedback extracted | met |
| psrr_100k | >= 34 dB | 58.6 dB | ff_hot sample 1 | schematic, feedback extracted | met |
| psrr_10k | >= 34 dB | 58.6 dB | ff_hot sample 15 | schematic, feedback extracted | met |
| noise_100k | <= 1.5 nA rms | 0.89 nA rms | ff_hot | schematic, feedback extracted | met |
| power | <= 400 uW | 371 uW | tt | schematic, feedback extracted | met |
| function_typical | <= 5 % | 0.59 % | tt | schematic, feedback extracted | met |
| function_corners | <= 15 % | 10.9 % | ff_cold | schematic, feedback extracted | met |
| stability_100k | >= 45 deg | 82.4 deg | ff_hot | schematic, feedback extracted | met |
| stability_10k | >= 45 deg | 78.7 deg | ff_hot | schematic, feedback extracted | met |
| stability_cm | >= 45 deg | 66.3 deg | ff_hot | schematic, feedback extracted | met |
| stability_buffer | <= 20 % | 16.9 % | ff_cold sample 8 | schematic, feedback extracted | met |
| model_bandwidth_100k | <= 10 % | not built |  | model | pending |
| model_bandwidth_10k | <= 10 % | not built |  | model | pending |
| supply_step_settling | <= 1 us | 0 us | tt | schematic, feedback extracted | met (stretch) |
| range_switch_settling | <= 2 us | 0.527 us | ss_cold | schematic, feedback extracted | met (stretch) |
| psrr_100khz_levels | >= 50 dB | 58.6 dB | ff_hot sample 1 | schematic, feedback extracted | met |
| psrr_10mhz_levels | >= 34 dB | 20 dB | ss_cold sample 11 | schematic, feedback extracted | missed (stretch) |
| sense_mean | <= 10 mV | 10.8 mV | ff_hot sample 9 | schematic, feedback extracted | missed (stretch) |
| window_top | >= 0.12 V | 0.156 V | ss_cold | schematic, feedback extracted | met |
| window_bottom | >= 0.15 V | 0.188 V | ss_hot | schematic, feedback extracted | met |
| buffer_ratio_low | >= 0.7 | 0.697 | ff_hot sample 12 | schematic, feedback extracted | missed (stretch) |
| buffer_ratio_high | <= 1.4 | 1.1 | ss_cold sample 16 | schematic, feedback extracted | met |
| pulse_overshoot_100k | <= 10 % | 0 % | tt | schematic, feedback extracted | met |
| pulse_overshoot_10k | <= 10 % | 1.72 % | ff_hot | schematic, feedback extracted | met |
| pulse_settling_100k | <= 0.75 us | 0.504 us | ss_cold | schematic, feedback extracted | met |
| pulse_settling_10k | <= 0.25 us | 0.12 us | ff_hot | schematic, feedback extracted | met |

- The model rows are not built: the differential channel has no Verilog-A
  model and no model bench yet.
- Supply rejection at 10 MHz is 20.0 dB at worst (ss_cold, 10 kOhm, full
  scale) against the project's 34 dB, and 28.3 dB at tt.
- The sense-node mean strays 10.8 mV beyond half the force gate's drop in 2
  of 80 samples, against 10 mV.
- One buffer_lean's own rise-to-fall ratio is 0.697 in 1 of 80 samples,
  against 0.7. The differential ratio is 0.953 or more.
- The new blocks are not drawn.

Per corner, from the same run (`doc/corner_table.py build/signoff --fd`):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bw, 100 kOhm (MHz) | 1.8 | 1.46 | 1.48 | 2.25 | 2.28 |
| bw, 10 kOhm (MHz) | 6.61 | 5.39 | 5.44 | 8.33 | 8.45 |
| gain ratio | 9.9632-10.07 | 9.963-10.069 | 9.9655-10.072 | 9.9624-10.069 | 9.9652-10.072 |
| rise (V/us) | 15-17.4 | 14.1-17 | 13-14.8 | 16.9-20 | 15.4-17.3 |
| fall (V/us) | 15.2-17.7 | 14.3-17.2 | 13.2-15.2 | 17.2-20.4 | 15.7-17.6 |
| rise / fall | 0.9561-1.05 | 0.9526-1.07 | 0.9532-1.04 | 0.9556-1.051 | 0.9613-1.028 |
| each buffer's rise / fall, lower | 0.7744-0.8709 | 0.894-1.069 | 0.7281-0.8045 | 0.7963-0.9085 | 0.697-0.7522 |
| psrr at 100 kHz, 100k / 10k (dB) | 61.2-72.1 / 62.6-73.8 | 62.5-69.3 / 62.4-66.3 | 58.8-65 / 59.4-63.8 | 62.7-73 / 63.5-73.1 | 58.6-63.2 / 58.6-63.2 |
| psrr at 10 MHz, every level (dB) | 28.3-33 | 20-21.2 | 21.5-23.7 | 35.3-43.3 | 32.3-38.2 |
| phase margin, 100k / 10k / common mode (deg) | 88.5 / 86.9 / 77.7 | 91.4 / 93.9 / 87.1 | 85 / 86 / 81.9 | 88.9 / 85.1 / 71.6 | 82.4 / 78.7 / 66.3 |
| buffer 10 mV step overshoot (%) | 7.13-9.57 | 10.4-14.4 | 1.97-3.8 | 13.1-16.9 | 7.35-8.4 |
| sense-node mean beyond half the gate drop (mV) | 0.508-5.92 | 2.01-9.21 | 1.77-8.61 | 0.469-7.53 | 1.4-10.8 |
| VDD - OUTP / OUTN - x at full scale (V) | 0.359 / 0.229 | 0.156 / 0.205 | 0.235 / 0.188 | 0.501 / 0.253 | 0.582 / 0.239 |
| gain error (%) | 0.59 | 8.57 | 10.3 | 10.9 | 9.6 |
| noise (nA rms) | 0.779 | 0.692 | 0.838 | 0.736 | 0.89 |

The planted fault `tests/faults/cmfb_inputs_swapped.patch` swaps the
common-mode error pair's inputs, which turns the common-mode loop positive.
It fails the project's window_bottom row at all five corners in the
configuration's faults check (OUTN - x 5 to 26 mV against 0.15 V, from
`signoff sim` of the `cm` bench on a patched copy).

Supply rejection beside the single-ended channel and beside two single-ended
channels with their outputs subtracted (one on the photodiode, one on a dark
photodiode), which a user could build without this version. Each cell is the
lowest of both ranges, nominal / lowest of 16 fixed-seed mismatch samples, in
dB, printed by `make rejection` (`bench/compare/table.py`; every block from its schematic, so the three stand
on the same footing) on 2026-12-26. The power is the nominal dark power at
that corner.

| Corner | Version | Power (uW) | Level | 100 kHz | 1 MHz | 3 MHz | 10 MHz |
|---|---|---|---|---|---|---|---|
| tt | fully differential | 370.6 | dark | 70.6 / 63.8 | 55.0 / 50.6 | 46.9 / 41.9 | 38.8 / 32.3 |
| tt | fully differential | 370.6 | mid | 71.5 / 63.1 | 58.8 / 52.6 | 49.6 / 41.8 | 38.8 / 30.2 |
| tt | fully differential | 370.6 | full | 67.5 / 61.0 | 50.3 / 46.3 | 39.5 / 35.4 | 30.6 / 25.3 |
| tt | single-ended | 352.6 | dark | 49.9 / 48.7 | 42.0 / 41.2 | 31.2 / 30.6 | 19.8 / 19.3 |
| tt | single-ended | 352.6 | mid | 51.5 / 50.2 | 42.3 / 41.5 | 30.4 / 29.7 | 18.9 / 18.4 |
| tt | single-ended | 352.6 | full | 51.0 / 49.8 | 41.4 / 41.0 | 28.5 / 28.0 | 16.9 / 16.4 |
| tt | two single-ended, subtracted | 705.3 | dark | 83.0 / 60.6 | 68.8 / 54.4 | 59.6 / 47.7 | 50.9 / 39.1 |
| tt | two single-ended, subtracted | 705.3 | mid | 63.9 / 56.5 | 57.6 / 52.9 | 47.7 / 45.3 | 36.3 / 33.4 |
| tt | two single-ended, subtracted | 705.3 | full | 63.6 / 56.7 | 47.7 / 46.3 | 36.3 / 35.4 | 24.7 / 23.4 |
| ss_cold | fully differential | 306.7 | dark | 66.3 / 61.5 | 52.1 / 46.9 | 43.7 / 39.3 | 35.3 / 30.0 |
| ss_cold | fully differential | 306.7 | mid | 72.9 / 63.6 | 50.6 / 47.1 | 39.6 / 36.5 | 30.7 / 26.9 |
| ss_cold | fully differential | 306.7 | full | 68.4 / 62.3 | 40.1 / 38.3 | 28.7 / 27.3 | 20.6 / 18.7 |
| ss_cold | single-ended | 255.4 | dark | 54.2 / 50.1 | 35.7 / 34.1 | 28.6 / 27.3 | 19.7 / 19.0 |
| ss_cold | single-ended | 255.4 | mid | 55.8 / 50.8 | 36.5 / 34.7 | 27.0 / 25.9 | 17.1 / 16.5 |
| ss_cold | single-ended | 255.4 | full | 45.6 / 43.0 | 28.2 / 27.0 | 17.3 / 16.3 | 7.0 / 6.2 |
| ss_cold | two single-ended, subtracted | 510.9 | dark | 76.6 / 50.6 | 63.9 / 44.0 | 54.8 / 39.5 | 46.0 / 35.4 |
| ss_cold | two single-ended, subtracted | 510.9 | mid | 68.7 / 50.5 | 47.4 / 41.0 | 36.0 / 34.0 | 26.1 / 24.6 |
| ss_cold | two single-ended, subtracted | 510.9 | full | 45.4 / 41.2 | 28.7 / 27.0 | 18.1 / 16.9 | 8.3 / 7.3 |

At its worst level the differential channel matches or beats the subtracted
pair at every frequency and both corners, at a little over half its power
(equal at 1 and 3 MHz at tt): at 10 MHz 25.3 against 23.4 dB at tt and 18.7
against 7.3 dB at ss_cold, where the pair's lit channel loses its rejection
at full scale. In the dark the pair is better from 1 MHz up at tt and from
3 MHz up at ss_cold (32.3 against 39.1 dB at 10 MHz, tt, with mismatch),
because there its two halves sit at the same levels. The differential channel misses its own 34 dB target at 10 MHz. The
comparison's mismatch samples are other draws than the configuration's, so
its lowest figures differ a little from the table above (25.3 against
28.3 dB at 10 MHz at tt).

## Files

| Path | Contents |
|---|---|
| `circuit/` | the four blocks and the top, hand-written SPICE, and the fully differential channel's bias_fd, ota_fd, cmfb, buffer_lean and top |
| `layout/` | a drawing script for each block and the top, the drawing primitives they share (`draw.py`), the picture script, the LU.b and wide-metal check, and the script that merges the extracted fingers |
| `model/` | the Verilog-A model, its fitting code and the record scripts |
| `bench/` | ngspice benches, one for each row and one for each block; `bench/post/` reads their raw files; `bench/model/` holds the model bench's block decks and `bench/records/` the records' decks; `bench/fd/` holds the fully differential channel's benches and `bench/compare/` the supply-rejection comparison |
| `measure/` | raw-file reader, bandwidth, THD, slew, settling and per-event measures |
| `doc/` | datasheet, design notes, design review, curves and their scripts |
| `tests/` | pytest tests of `measure/`, `model/`, `layout/rules.py` and the post and table scripts; their inputs and generators in `tests/cases/`, the planted faults in `tests/faults/` |
