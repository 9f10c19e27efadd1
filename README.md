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

Figures from `signoff run signoff/nestrak.toml` on commit 048d916, schematic netlists with
estimated wire loads, at the corners tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V,
85 C) and ff_hot (1.26 V, 85 C). Worst is the worst corner's figure. Rows still open are listed in
`signoff/pending` with their reasons.

| Row | Limit | Worst | Corners | Status |
|---|---|---|---|---|
| ENC on 10 pF, reset open | at most 0.2 fC rms | 0.226 (ss_hot) | 0.178 to 0.226 | open at ss_hot and ff_hot |
| shaper sensitivity at 10 fC | 4.0 to 6.0 mV/fC | 4.26 (ss_hot) | 4.26 to 4.74 | met |
| hit to peak, 5 fC | at most 30 ns | 25.2 (ss_hot) | 18.2 to 25.2 | met |
| hit to peak, 100 fC | at most 30 ns | 27.6 (ss_hot) | 18.5 to 27.6 | met |
| shaper linearity, 5 to 100 fC (stretch) | at most 2% | 0.26 (tt) | tt only | met |
| TIME_DIFF at 5 fC | at most 20 ns | 4.33 (tt) | tt only | open at the other corners |
| TIME_DIFF falls with charge | at least 0 ns | 0.19 (tt) | tt only | open at the other corners |
| pile-up shift, 5 fC 250 ns after 100 fC | -1 to 1 ns | 0.013 (tt) | tt only | open at the other corners |
| whole channel at tt, hits handled | at least 4 of 4 | 4 | tt | met |
| whole channel at every corner | at least 4 of 4 | 2 (ss_hot) | 2 to 4 | open |
| hit to ready | at most 200 ns | 310 (ss_cold) | 150 at tt | open |
| start-up | at most 2 us | 1.79 (ss_cold) | 1.34 to 1.79 | open at ff_hot (not measured) |
| thresholds after trim, windows | within 1 mV; margins at least 0 | not measured with mismatch | nominal tt: +0.59 and -0.35 mV, margins 23.2 and 24.4 mV | open |
| supply current at 1.2 V, 27 C | at most 3.8 mA | 2.41 | tt | met |
| preamplifier phase margin, reset open | at least 50 deg | 122.8 (ss_hot) | 122.8 to 139.2 | met |
| preamplifier phase margin, reset closed | at least 50 deg | 109.6 (ff_hot) | 109.6 to 126.2 | met |
| shaper op-amp phase margin | at least 50 deg | 89.3 (ss_hot) | 89.3 to 98.1 | met |
| servo phase margin, slow and fast | at least 50 deg | 91.1 (ff_hot) | 91.1 to 93.8 | met |
| model's 20 fC peak against transistors | -5 to 5% | not measured | | open |
| controller bench failures, unknowns after reset | 0 | 0, 0 | Icarus | met |
| controller flow: violations, setup and hold slack (5% derate) | 0; at least 0 ns | 0; 18.17 ns; 0.074 ns | slow and fast libraries | met |

The three planted faults (a doubled preamplifier feedback capacitor, a Miller capacitor with a
slipped decimal, and a controller that drops FAST one clock after PARK) were each caught by the
same run.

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
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic and KLayout, the IHP SG13G2 kit in `$PDK_ROOT`, and
Python 3 with numpy, scipy and pytest.

| Command | What it does |
|---|---|
| `make channel` | builds the controller for co-simulation and runs the whole channel at the typical corner, printing its figures |
| `make layout` | draws the preamplifier core with Magic from `layout/csa_core.tcl` into `build/layout/csa_core.gds`, which every bench then simulates as extracted |
| `make layout-png` | renders `doc/csa_layout.png` from that GDS |
| `make test` | runs the pytest cases of the measurement code |
| `make signoff` | runs `signoff run signoff/nestrak.toml` |
| `.ci/run` | what CI runs: installs the Python packages, builds, tests and signs off every configuration |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `frontend.sp` joins them |
| `layout/` | the Magic script of the preamplifier core, the GDS fix-up for its resistors and the picture script |
| `rtl/` | `cal_ctrl.sv`, the calibration controller |
| `tb/` | the controller's self-checking and reset testbenches for Icarus |
| `benches/` | ngspice testbenches; `benches/cosim/` holds the controller's d_cosim wrapper |
| `nestrak/` | measurement code run after each bench, and the command benches |
| `model/` | `nestrak.va`, the Verilog-A model of the channel |
| `flow/` | the controller's OpenROAD flow configuration and timing script |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest cases; `tests/cases/` holds the inputs they use, written by `tests/make_cases.py` |
