# Duet: dual-band LNA on IHP SG13G2

Duet is a low-noise amplifier IP for a Wi-Fi and Bluetooth combo receiver on IHP SG13G2, at 1.2 V with sg13_lv devices. One input pin, RF_IN, is matched at 2.45 GHz and 5.25 GHz at once by a dual-resonant transformer match in series with the gate of an inductively degenerated cascode. A 2.2 pF DC block in series with the gate loop tunes it above the secondary, so that each trim bank moves its own band's match at least 1.5 times as far as the other's. The LC load is switched between the two bands by the BAND pin, and two 4-bit MIM banks, trimmed in production, pull the two matched frequencies back to the band centres. Two static mode pins power the LNA down (EN) and step its gain down by about 9 dB (GAIN) for a strong signal. The coils and the transformer are lumped models with Q of 10 and k of 0.6, outside the core.

## 1. Block diagram

```
          2.2 pF      Lg 3.9 nH (k = 0.6)                           VDD --LL 2.85 nH--+
RF_IN --||------[ primary ]------+ gate                                                |
                                 |        +--------------+  out                         +--> RF_OUT
                             trim_gs      | M2  5 cells  |------------+-----------------+    (mixer)
                           (gate-source)  | M1  280 um   |            |
                                          | GAIN = 0: 3 M2 cells to VDD
           [ secondary L2 3 nH ]--+ sec   +--------------+       band_switch
           |                      |            src |             (BAND = 1: 2.45 GHz)
        C2 (MIM)              trim_sec            Ls 0.6 nH
           |                      |                |            bias (replica loop) --> vbias
          VSS                    VSS              VSS                decap VDD-VSS
```

The drawn core, duet_core, holds the cascode, the bias, both trim banks, the band switch and the decoupling. Each block is one SPICE subcircuit in `circuit/core/`; the match, the coils and the top cell duet_lna are in `circuit/`. The layout is drawn by `layout/duet_core.py` from the kit's SG13_dev cells, and make writes it to `build/gds/duet_core.gds` (141,200 um2, 276 by 511 um).

The bias holds M1's gm, not its current, so that trim codes set once at 1.2 V and 27 C hold at every supply and temperature. Two replica branches copy the cascode, each an M2 copy with its gate on VDD over an M1 copy, so that their drains follow the supply as M1's does. An error amplifier makes the two branch currents equal, and the degeneration of the wide branch then sets the gm of the replica finger, which is one of M1's own 10 um RF fingers drawn in M1's row.

The cascode M2 is five RF cells of 2 x 10 um on M1's drain in either gain state. Two stay on the output, and three are paired with twins whose drains are on VDD. In low gain the gates of the pairs swap, so three fifths of M1's signal current go to VDD while M1 sees the same cascode, and each of the two gate lines has its own driver and a 1.9 pF MIM as its RF ground. EN = 0 pulls vbias to VSS and turns off the bias amplifier's tail and the start-up, which leaves the gate oxide of the decoupling's damping leg as the main supply current (1.8 uA at tt).

The pins are listed in the table below.

| Pin | Function |
|---|---|
| rf_in | RF input, AC-coupled by the 2.2 pF DC block |
| rf_out | RF output into the mixer, DC at VDD through LL |
| vdd, vss | 1.2 V supply and ground |
| band | 1 selects the 2.45 GHz band, 0 the 5.25 GHz band |
| sec0..sec3 | secondary trim code, binary, mid-scale 8 (code 0 is the least capacitance) |
| gs0..gs3 | gate-source trim code, binary, mid-scale 8 |
| en | 1 powers the LNA on, 0 powers it down; trim and band pins keep their states |
| gain | 1 selects high gain, 0 low gain (about 9 dB less) |

## 2. Results

Every figure below is from the extracted layout of duet_core inside the schematic top cell, from one `signoff run signoff/duet.toml` at commit c07b8c8 over the four corners of the specification (tt, ss_hot, ss_cold and ff_cold) and the project corner of slow transistors with bcs passives (ss/bcs), with ten mismatch samples on the trim, move and bias rows. The rf bench trims each part at 1.2 V and 27 C in high gain and holds its codes at the corner's own supply and temperature, in both gain states. The table gives the typical figure (for rows with samples, the worst of the ten at tt) and the worst over corners and samples, and the datasheet (Duet dual-band LNA, sections 4 and 11) gives every row with its conditions.

| Figure | tt | Worst | Limit |
|---|---|---|---|
| S11, 2.40-2.50 GHz, worst | -18.7 dB | -16.9 dB (ss/bcs) | -8 dB |
| S11, 5.15-5.35 GHz, worst | -18.4 dB | -17.5 dB (ss_hot) | -8 dB |
| S11 minimum from 2.45 GHz after trim | 0.35 % | 0.71 % (ss_cold sample 4) | 2 % |
| S11 minimum from 5.25 GHz after trim | 0.49 % | 1.47 % (ss_hot sample 3) | 2 % |
| S11 minimum from 2.45 GHz at codes 8 (untrimmed) | 1.54 % | 5.20 % (ss_cold) | printed |
| S11 minimum from 5.25 GHz at codes 8 (untrimmed) | 2.24 % | 6.83 % (ss_hot) | printed |
| Gain into the mixer load, 2.40-2.50 GHz, least | 20.8 dB | 18.3 dB (ss_hot) | 10 dB |
| Gain into the mixer load, 5.15-5.35 GHz, least | 26.8 dB | 26.1 dB (ss_hot) | 10 dB |
| Noise figure, 2.40-2.50 GHz, worst | 3.25 dB | 3.94 dB (ss_hot) | 5.0 dB |
| Noise figure, 5.15-5.35 GHz, worst | 3.35 dB | 3.97 dB (ss_hot) | 5.5 dB |
| Noise figure at 2.45 GHz | 2.90 dB |  | 4.0 dB (stretch, tt) |
| Gain less supply-to-output gain, 2.45 GHz | 37.1 dB | 35.9 dB (ss/bcs) | 20 dB |
| Gain less supply-to-output gain, 5.25 GHz | 52.4 dB | 51.2 dB (ss/bcs) | 20 dB |
| Rollett K of the two-port with the pad at RF_IN and the mixer load at RF_OUT inside it, least over 0.1-20 GHz, BAND = 0 | 4.47 | 4.12 (ff_cold) | 1 |
| Transient gain of a 2.45 and a 5.25 GHz tone, least | 20.5 dB | 15.5 dB (ss_hot) | 10 dB |
| Core current after supply ramps | 5.97 mA | 4.77 mA (ss_cold) | 1 mA |
| Start-up time, supply at 90% to core current within 5% | 0.36 us | 0.74 us (ss_hot) | 10 us |
| Supply power | 7.84 mW |  | 10 mW (tt) |
| Model against transistors, 2.45 GHz | 0.05 % | 0.05 % (tt) | 3 % |
| Model against transistors, 5.25 GHz | 0.07 % | 0.25 % (ff_cold) | 3 % |
| IIP3 at 2.45 GHz, codes 8 | -0.11 dBm |  | -12 dBm (stretch, tt) |
| Own-to-other bank ratio, 2.45 GHz (model) | 2.03 | 2.02 (ss_cold) | 1.5 (project row) |
| Own-to-other bank ratio, 5.25 GHz (model) | 1.93 | 1.72 (ff_cold) | 1.5 (project row) |
| Trimmed codes' margin to either end of a bank, least | 6 | 3 (ss_cold sample 3) | 2 (project row) |
| Trim sweeps a part, most | 6 | 10 (ff_cold sample 9) | 16 (project row) |
| Noise figure with the control pins through 30 or 100 ohm, 2.40-2.50 / 5.15-5.35 GHz | 3.26 / 3.36 dB | 3.94 / 3.97 dB (ss_hot) | 5.0 / 5.5 dB (project rows) |
| S11 minimum from its centre after trim, pins through 30 or 100 ohm, 2.45 / 5.25 GHz | 0.02 / 0.07 % | 0.29 % (ss_cold) / 0.48 % (ss_hot) | 2 % (project rows) |
| Bias loop phase margin, least | 68.2 deg | 63.1 deg (ff_cold sample 2) | 45 deg (project row) |
| Supply current with EN = 0 | 1.84 uA | 6.57 uA (ff_cold) | 5 uA at tt, 20 uA (project rows) |
| Wake-up time from EN rising | 0.37 us | 0.47 us (ss_cold) | 1 us (project row) |
| Off time from EN falling | 0.044 us | 0.054 us (ss_hot) | 1 us (project row) |
| Gain step at 2.45 GHz | 8.31 dB | 8.12 dB (ss_cold) | 8 to 10 dB (project row) |
| Gain step at 5.25 GHz | 8.79 dB | 8.44 dB (ss_hot) | 8 to 10 dB (project row) |
| Low-gain gain, 2.40-2.50 GHz, least | 12.7 dB | 10.2 dB (ss_hot) | 10 dB (project row) |
| Low-gain S11, both bands, worst | -17.5 dB | -16.4 dB (ff_cold) | -8 dB (project rows) |
| 2.45 GHz minimum's move between gain states | 0.33 % | 0.41 % (ss_hot sample 9) | 0.3 % (project row, open) |
| 5.25 GHz minimum's move between gain states | 4.14 % | 4.97 % (ff_cold sample 3) | 0.3 % (project row, open) |
| M1's current change between gain states | 0.035 % | 0.041 % (ss_hot) | 1 % (project row) |
| Vds1 in high gain | 0.487 V | 0.312 V (ss/bcs) | 0.3 V (project row) |
| Rollett K of the two-port with the pad at RF_IN and the mixer load at RF_OUT inside it, least over 0.1-50 GHz, every gain and band state | 4.47 | 4.12 (ff_cold) | 1 (project row) |
| Input 1 dB compression, low less high gain | 5.39 dB |  | 6 dB (project row, open) |

The verdict of that run is SIGNOFF OPEN, with three project rows of the gain step open in `signoff/pending`: the two minima's moves between gain states and the compression step. The 5.25 GHz minimum moves up 2.3 to 5.0% in low gain because the cascode's output swing reaches M1's gate through mid, and low gain cuts that feedback. Four attempts did not hold it within 0.3% at every corner (Design failures, section 19), and S11 stays under -16 dB over both bands in low gain. The compression step is 5.39 dB against 6 dB, since M1's gate swing sets the low-gain compression (section 20). The extraction still gives the RF model to the plain bias devices whose gates share a net with an RF device, and the steered cascode cells are simulated without the RF model (Design failures, section 24).

Each bank switch's gate is fed through about 5 kohm of rppd inside the core, so the trim and band pins may be driven through any resistance up to 1 kohm. The pins rows trim and measure each part with every control pin driven through 30 ohm and through 100 ohm, and the table gives the worse of the two drives.

The drawn core's own configuration (`signoff/duet_core.toml`, run at the same commit) gives SIGNOFF PASS: DRC with no violation, LVS matched with 117 devices and 17 ports, the function row at its four corners (15.5 dB at ss_hot at least) and its layout fault caught. The four circuit faults (a DC block a decimal place too small, the transformer's windings swapped, the start-up source left on with EN low, and the steered cells' two gate lines on one phase) are caught in the same run by the function_tt, nf_low_budget_tt, powerdown_current_tt and gain_step_low rows (-15.9 dB; 6.21 dB against 3.5 dB, since with the windings swapped the trim search runs the gate-source bank to code 15; 17.2 uA; -3.7 dB at ff_cold). `make signoff`, which runs both configurations, took 12.6 minutes on 8 cores. The two mode faults make their slip in the schematic and the layout script alike, because signoff simulates the extraction of the drawn core.

The schematic and the extraction were last compared on the core before the staggered match (datasheet, section 7), and that comparison was not run again.

## 3. Use

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv, GNU make, and `signoff`, the sign-off command that judges the benches against the locked limits. The Python packages are pinned in `requirements.txt` and installed into `build/venv` by make.

```
make              # the core layout, then every bench at tt and the table of results
make check        # the test command: unit tests, the open items, then signoff run on each configuration
make crossings    # block benches at the crossings, outside CI, recorded in the Crossings document
make sparams      # Touchstone files for integrators in both gain states, outside CI, recorded in the Records document
make linearity    # compression and intercept in both bands, outside CI, recorded in the Records document
make trim-map     # both minima over every code pair from the model, outside CI, recorded in the Records document
make tuning       # the stagger study of the match on the model, outside CI, recorded in the Tuning study document
make plots        # the datasheet's curves and layout picture, outside CI, into doc/plots/
```

`make` builds the core layout and then runs every bench of `signoff/duet.toml` at tt in one `signoff sim` on the extracted core, with as many runs at once as `nproc` gives cores, one ngspice thread a run and no mismatch samples. It then prints one table that holds every row at tt once, under its name in the configuration, with its figure, its limit and one of the states below. A row run over several control-pin drives (the pins rows) gives the worse figure and the drive that gave it.

| Status | Meaning | make stops |
|---|---|---|
| met | the figure is within the row's limit | no |
| open | missed, and the row is on `signoff/pending` | no |
| missed | missed, and the row is not on the pending list | yes |
| not measured | the bench's run failed or did not print the figure | yes |
| measured, met or missed (stretch) | a stretch row, printed only | no |
| not judged, 10 samples | a row with mismatch samples, which `--samples 0` leaves out; the figure is that of the nominal run, and `signoff run` judges the row | no |

Every cause that stops make is printed on a line of its own that starts with FAILED and names the bench or row: a missed row that is not pending, a failed run, a missing figure, or a line of signoff sim's output that could not be read. The exit status of signoff sim is checked against these lines, since it is 1 for a pending row too. The output of signoff sim is kept in `build/tt.log`, and its runs in `build/tt/spec/`.

From a clean clone, `make` took 3 min 15 s at 636f387 and 3 min 23 s at 5a04d98 on this machine's 8 cores. The load average was 3.5 and 1.0 before the two runs, with other jobs running beside the first. signoff sim took 167 s and 171 s of it, and the layout and the Python environment the rest. In both runs every row at tt was met apart from compression_step, which is open. At c07b8c8, with the pins rows' two more rf runs, signoff sim took 169 s in a tree that had already been built.

`make check` is what CI runs (`.ci/run`). Its last line is the verdict of `signoff run`. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list (`signoff/pending`), which `make check` prints.

## 4. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| circuit/ | top cell, match, lumped coil and transformer |
| circuit/core/ | the blocks of duet_core |
| layout/ | the KLayout script that draws duet_core |
| benches/ | ngspice decks, the bench surroundings, the rf and model benches, and the benches of the records |
| duet/ | production trim procedure, match model, ngspice pipe and RF measurement functions |
| tests/ | unit tests; planted faults in tests/faults/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, records, tuning study, design review, design failures and crossings; doc/plots/ holds the datasheet's plots and their generators |
