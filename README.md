# Duet: dual-band LNA on IHP SG13G2

Duet is a low-noise amplifier IP for a Wi-Fi and Bluetooth combo receiver on IHP SG13G2, at 1.2 V with sg13_lv devices. One input pin, RF_IN, is matched at 2.45 GHz and 5.25 GHz at once by a dual-resonant transformer match in series with the gate of an inductively degenerated cascode. A 2.2 pF DC block in series with the gate loop tunes it above the secondary, so that each trim bank moves its own band's match at least 1.5 times as far as the other's. The LC load is switched between the two bands by the BAND pin, and two 4-bit MIM banks, trimmed in production, pull the two matched frequencies back to the band centres. Two static mode pins power the LNA down (EN) and step its gain down by about 9 dB (GAIN) for a strong signal. The coils and the transformer are lumped models with Q of 10 and k of 0.6, outside the core.

## 1. Block diagram

```
          2.2 pF      Lg 4.1 nH (k = 0.6)                           VDD --LL 2.85 nH--+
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

Every figure below is from the extracted layout of duet_core inside the schematic top cell, from one `signoff run signoff/duet.toml` at commit b5c250f over the four corners of the specification (tt, ss_hot, ss_cold and ff_cold) and the project corner of slow transistors with bcs passives (ss/bcs), with ten mismatch samples on the trim and bias rows. The rf bench trims each part at 1.2 V and 27 C and holds its codes at the corner's own supply and temperature. The table gives the typical figure and the worst over corners and samples, and the datasheet (Duet dual-band LNA, section 4) gives every row with its conditions, the model's accuracy, the trim procedure and the curves.

| Figure | tt | Worst | Limit |
|---|---|---|---|
| S11, 2.40-2.50 GHz, worst | -18.7 dB | -18.7 dB (tt) | -8 dB |
| S11, 5.15-5.35 GHz, worst | -16.1 dB | -15.0 dB (ss_hot) | -8 dB |
| S11 minimum from 2.45 GHz after trim | 0.39 % | 0.64 % (ss_cold, sample 5) | 2 % |
| S11 minimum from 5.25 GHz after trim | 0.55 % | 1.64 % (ss_cold, sample 5) | 2 % |
| S11 minima from the centres at code 8 (untrimmed) | 1.59 %, 2.91 % | 5.27 %, 7.27 % | printed |
| Gain into the mixer load, 2.40-2.50 GHz, least | 21.3 dB | 18.9 dB (ss_hot) | 10 dB |
| Gain into the mixer load, 5.15-5.35 GHz, least | 26.8 dB | 26.2 dB (ss/bcs) | 10 dB |
| Noise figure, 2.40-2.50 GHz, worst | 3.17 dB | 3.83 dB (ss_hot) | 5.0 dB |
| Noise figure, 5.15-5.35 GHz, worst | 3.39 dB | 3.97 dB (ss_hot) | 5.5 dB |
| Noise figure at 2.45 GHz | 2.86 dB | | 4.0 dB (stretch, tt) |
| Gain less supply-to-output gain, 2.45 / 5.25 GHz | 36.4 / 50.9 dB | 35.2 / 49.0 dB (ss/bcs) | 20 dB |
| Rollett K, least over 0.1-20 GHz | 4.21 | 2.61 (ff_cold) | 1 |
| Transient gain of a 2.45 and a 5.25 GHz tone, least | 20.7 dB | see below | 10 dB |
| Core current after supply ramps | 5.91 mA | 4.70 mA (ss_cold) | 1 mA |
| Start-up time, supply at 90% to core current within 5% | 0.36 us | 1.05 us (ss/bcs) | 10 us |
| Supply power | 7.77 mW | | 10 mW (tt) |
| Model's matched frequencies against the transistors', 2.45 / 5.25 GHz | 0.04 / 0.00 % | 0.06 % (ss_hot) / 0.35 % (ff_cold) | 3 % |
| IIP3 at 2.45 GHz, codes 8 | 0.40 dBm | | -12 dBm (stretch, tt) |
| Own-to-other bank ratio, 2.45 / 5.25 GHz (model) | 1.86 / 1.65 | 1.85 (ss_cold) / 1.58 (ff_cold) | 1.5 (project rows) |
| Trimmed codes' margin to either end of a bank, least | 3 | 2 (ss_hot and ss_cold, sample 5) | 2 (project row) |
| Trim sweeps a part, most | 8 | 10 (ss/bcs, sample 6) | 16 (project row) |
| Bias loop phase margin, least | 70.7 deg | 62.6 deg (ff_cold, sample 6) | 45 deg (project row) |

The noise-figure budgets of the staggered match (project rows, at most 4.3 dB over 2.40-2.50 GHz at every corner and 3.5 dB at tt, and 4.5 dB over 5.15-5.35 GHz) hold on the nominal runs, which those rows judge. One mismatch sample (ss_hot, sample 5, whose M1 gm is 44.6 mS after the bias's mismatch) reaches 4.36 dB over 2.40-2.50 GHz.

The verdict of that run is SIGNOFF OPEN, with one row open: the transient gain cannot be measured on the extraction at ss_hot, because the extraction gives the RF device model to plain bias devices and the transient then stops at its first step. This is a fault of the sign-off tool's extraction and is listed as such in `signoff/pending`, where `make standin` holds the schematic to the row at ss_hot (16.3 dB). On the extraction the transient gain is 20.7 dB at tt, 17.3 dB at ss_cold, 22.3 dB at ff_cold and 21.2 dB at ss/bcs. The drawn core's own configuration (`signoff/duet_core.toml`, run at the same commit) passes DRC and LVS with its layout fault caught. The two circuit faults (a DC block a decimal place too small, and the transformer's windings swapped, which moves both of the model's matched frequencies) are caught by the typical function row and the trim_low row.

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
