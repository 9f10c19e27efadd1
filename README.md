# nestrak

nestrak is a self-calibrating fast-tracking charge front-end channel for a 10 pF small-diameter drift
tube, on IHP SG13G2 (sg13_lv devices, cap_cmim, rppd and rhigh, 1.14 to 1.26 V, -40 to 85 C). It
takes the arrival time of a hit at a first threshold and its charge from the time to a second
threshold, resets the preamplifier once the second threshold is crossed so that secondary pulses are
never processed, and is ready for the next hit within 200 ns. Both comparator thresholds are trimmed
by a start-up calibration controller against the idle shaper baseline. The fast-tracking scheme
follows A. Pipino et al., "A 28 nm Fast Tracker Front-End for Phase-II ATLAS sMDT Detectors"
(Topical Workshop on Electronics for Particle Physics, 2018), section 2.

```
 tube 10 pF                              servo (holds SHOUT's DC level at VBL)
 IN ──[csa]── CSAOUT ──(park on REF)──[shaper]── SHOUT ──┬──[comparator]── CMP1 ──┐
        ▲ RESET                              ▲ VBL       └──[comparator]── CMP2 ──┼──[oneshot]── TIME_DIFF
        └────────────────────────────────────────────────────── RESET ───────────┘
 VREFL, VREFH ──[dac6]── TH1   [dac6]── TH2   [vbl divider]
 CLK, RST_N ──[cal_ctrl]── CODE1, CODE2, CAL, PARK, FAST, DONE, CAL_ERR   ◄── CMP1, CMP2
 IBIAS ──[bias]── every block's bias current
```

## Results

Figures from the clean-clone CI run of c83ea11 at tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C),
ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C). The preamplifier core is its extracted layout;
every other block is a schematic netlist, and the model rows are the Verilog-A model fitted at each
corner. Worst is the worst corner's figure. Open rows are in `signoff/pending` with their reasons;
doc/datasheet.rst has every row at every corner, the trim, the noise, the over-range behaviour, the
model's records and the crossings.

| Row | Limit | Worst | Range | Status |
|---|---|---|---|---|
| ENC on 10 pF, reset open | at most 0.2 fC rms | 0.162 (ff_hot) | 0.115 to 0.162 | met (stretch 0.12 missed at three corners) |
| shaper sensitivity at 10 fC | 4.0 to 6.0 mV/fC | 4.75 (ss_hot) | 4.75 to 5.19 | met |
| hit to peak, 5 / 100 fC | at most 30 ns | 23.2 / 23.4 (ss_hot) | 17.7 to 23.4 | met |
| hit to peak against the corner's R·C | -5 to 5% | +9.0 (ff_hot) | -5.6 to +9.0 | open after three attempts |
| shaper linearity, 5 to 100 fC (stretch) | at most 2% | 0.25 (tt) | tt | met |
| TIME_DIFF at 5 fC | at most 20 ns | 6.78 (ss_hot) | 4.39 to 6.78 | met |
| TIME_DIFF falls with charge | at least 0 ns | 0.204 (tt) | 0.204 to 0.267 | met |
| pile-up shift, 5 fC 250 ns after 100 fC | -1 to 1 ns | -0.155 (ss_cold) | -0.155 to -0.072 | met |
| whole channel, hits handled | 4 of 4 | 4 | every corner | met |
| hit to ready | at most 200 ns | 170.3 (ss_cold) | 136.5 to 170.3 | met |
| 2 fC hit, ended by the 25 ns time-out, to ready | at most 200 ns | 196.7 (ss_cold) | 158.4 to 196.7 | met |
| 2 fC hit ended by the time-out | 1 | 1 | every corner | met |
| hits of 200 fC and 1 pC: one TIME_DIFF within 1 ns of comparator one, one reset; no stray pulse | 2; 0 | 2; 0 | every corner | met |
| 10 fC hit 1 us after an over-range hit: width / firing shift | ±0.3 / ±0.5 ns | 0.09 / 0.72 (ss_cold) | 0.04 to 0.09 / -0.18 to 0.72 | width met; firing shift open at ss_cold after three attempts |
| start-up | at most 2 us | 1.93 (ss_cold) | 1.02 to 1.93 | met |
| baseline excursion during the search | at most 0.1 mV | 0.313 (ss_cold) | 0.021 to 0.313 | open at ss_cold after four attempts |
| baseline drift in the 2 us after DONE | at most 0.1 mV | 0.082 (ff_hot) | 0.027 to 0.082 | met |
| thresholds after trim, 6 seeds a corner | -1 to 1 mV | +0.70 (ss_cold sample 4) | -0.52 to +0.70 | met |
| window margins down / up, 6 seeds a corner | at least 0 mV | 19.8 (ff_hot) / 22.5 (ss_hot) | 19.8 to 23.2 / 22.5 to 27.2 | met |
| DC shift between the servo's modes, 6 seeds a corner | -0.1 to 0.1 mV | 0.033 (ff_hot) | 0.011 to 0.033 | met |
| servo share of the output noise power | at most 10% | 1.47 (ss_hot) | 1.38 to 1.47 | met |
| calibration-state noise | at most 0.25 mV rms | 0.245 (ff_hot) | 0.194 to 0.245 | met |
| supply current at 1.2 V, 27 C | at most 3.8 mA | 2.79 | tt | met |
| preamplifier phase margin, reset open / closed | at least 50 deg | 130.7 (ss_hot) / 97.2 (ff_hot) | 130.7 to 132.9 / 97.2 to 124.8 | met |
| shaper op-amp / servo phase margin | at least 50 deg | 59.7 / 50.5 (ss_cold) | 59.7 to 69.9 / 50.5 to 70.1 | met |
| model's 20 fC peak against transistors | -5 to 5% | 1.65 (ss_cold) | 0.17 to 1.65 | met |
| model's sensitivity; hit to peak at 5 / 100 fC | 4.0 to 6.0 mV/fC; at most 30 ns | 4.76 (ss_hot); 23.2 (ss_hot) | 4.76 to 5.20; 17.6 to 23.2 | met |
| controller: Icarus bench failures, unknowns after reset, failures against the model | 0 | 0, 0, 0 | Icarus and ngspice | met |
| controller flow: violations, setup and hold slack (5% derate) | 0; at least 0 ns | 0; 18.20; 0.082 ns | slow and fast libraries | met |
| preamplifier core alone (`signoff/csa.toml`): DRC, LVS, phase margin | 0; match; at least 50 deg | 0; match; 103.06 deg | 103.06 to 106.45, extracted, four corners | met |

The four planted faults of the channel (a doubled preamplifier feedback capacitor, which fails both
the transistors' and the model's sensitivity, a Miller capacitor with a slipped decimal, and a
controller that drops FAST one clock after PARK) and the layout fault of the preamplifier core (the
dummy's gate rail drawn on to the reset switch's gate contact, which shorts the switch's two
control nets) were each caught in the same run.

## CI run time

`.ci/run` on a clean clone with `../shared` beside it, an empty HOME and CI=true, timed with
`/usr/bin/time -v` on one machine with 8 cores (AMD EPYC, one thread a core):

| Commit | CPU time, user + system | Wall time |
|---|---|---|
| 4e79c7d, before this work | 6230 + 52 = 6282 s (104.7 min) | 15 min 49 s |
| c83ea11 | 4944 + 58 = 5002 s (83.4 min) | 12 min 33 s |

The ratio is 0.80, against the three quarters asked for, so the CPU budget stays open in
`signoff/pending`. The two runs came two hours apart on the same machine with other runs between
them, clean-clone runs of intermediate commits on it took between 4865 and 5979 s, and one of
d73823a, whose benches are those of c83ea11, took 5704 s (14 min 18 s of wall time); on a
machine of the same kind in an earlier session 4e79c7d took 8057 s.

Minutes of each bench in the run of c83ea11, each run folder from its first file to its last
(which includes waiting for its simulator under CI's load):

| Bench | Minutes | | Bench | Minutes |
|---|---|---|---|---|
| trim (24 samples) | 26.7 | | noise | 2.4 |
| channel | 22.4 | | model | 1.8 |
| over-range | 6.9 | | pulse | 1.7 |
| timediff | 5.9 | | servo shift (24 samples) | 1.7 |
| loop | 4.1 | | faults (four) | 3.7 |
| pile-up | 3.4 | | current, logic | 0.3 |
| flow | 2.8 | | | |

The same sums for 4e79c7d were trim 35.8, channel 23.8, servo shift 11.0, noise 9.0, pulse 6.6,
model 4.8, timediff 4.3, loop 3.8, pile-up 2.7, flow 2.7 and faults 5.7 minutes. A machine with 2
cores would take about 42 minutes of wall time for c83ea11.

## Sign-off

`signoff` is the project's sign-off tool and must be installed (see `signoff help`). Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which names every row, part and fault not met or not built yet, with its reason.
The configuration is `signoff/nestrak.toml`, which includes `signoff/nestrak.limits.toml`, an exact
copy of the locked limits. The drawn preamplifier core has its own configuration,
`signoff/csa.toml` (DRC, LVS and its phase margin on the extracted layout alone), which includes
`signoff/csa.limits.toml`.

## Set-up and use

The machine needs ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, KLayout and OpenVAF, the IHP SG13G2 kit in
`$PDK_ROOT`, and Python 3 with pip. On a fresh machine with those tools, from the project's root:

```
make channel   # installs numpy, scipy and pytest, builds the controller and the drawn core, runs the whole channel at tt
make test      # installs the same packages and runs the pytest cases of the measurement code
```

| Command | What it does |
|---|---|
| `make channel` | builds the controller for co-simulation and the extracted preamplifier core, and runs the whole channel at the typical corner, printing its figures |
| `make test` | runs the pytest cases of the measurement code |
| `make layout` | draws the preamplifier core with Magic from `layout/csa_core.tcl` into `build/layout/csa_core.gds`, which every bench then simulates as extracted |
| `make layout-png` | renders `doc/csa_layout.png` from that GDS |
| `make signoff` | runs `signoff run signoff/nestrak.toml` |
| `make crossings` | runs each block's shortest bench at the three crossings of the specification's ranges, outside CI; logs in `build/crossings` |
| `make record-calibration` | the controller against the channel model over 1000 seeds of comparator offset at two levels of vote noise; writes `doc/records/calibration.rst` |
| `make record-linearity` | the model's peak from 1 to 100 fC and its TIME_DIFF in 1 fC steps at the four corners, against the transistors' widths; writes `doc/records/linearity.rst` |
| `make record-noise` | the noise spectrum at SHOUT from 1 kHz to 1 GHz with its integral at the four corners; writes `doc/records/noise.rst` |
| `make plots` | installs matplotlib and draws the datasheet's curves into `doc/` from the records and from pulse and channel runs at tt |
| `.ci/run` | what CI runs: installs the Python packages, builds, tests and signs off every configuration |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `frontend.sp` joins them; `csa_core.sp` is the drawn part of the preamplifier |
| `layout/` | the Magic script of the preamplifier core, the GDS fix-up for its resistors and the picture script |
| `rtl/` | `cal_ctrl.sv`, the calibration controller |
| `tb/` | the controller's self-checking and reset testbenches for Icarus |
| `benches/` | ngspice testbenches; `benches/cosim/` holds the controller's d_cosim wrapper |
| `nestrak/` | measurement code run after each bench, and the command benches |
| `model/` | `nestrak.va`, the Verilog-A model of the channel |
| `flow/` | the controller's OpenROAD flow configuration and timing script |
| `crossings/` | the configuration of the crossings run |
| `doc/` | datasheet, design review, design notes and, in `doc/records/`, the records made outside CI |
| `tests/` | pytest cases; `tests/cases/` holds the inputs they use, written by `tests/make_cases.py` |
