# Duet: dual-band LNA on IHP SG13G2

Duet is a low-noise amplifier IP for a Wi-Fi and Bluetooth combo receiver on IHP SG13G2, at 1.2 V with sg13_lv devices. One input pin, RF_IN, is matched at 2.45 GHz and 5.25 GHz at once by a dual-resonant transformer match in series with the gate of an inductively degenerated cascode. A 2.2 pF DC block in series with the gate loop tunes it above the secondary, so that each trim bank moves its own band's match at least 1.5 times as far as the other's. The LC load is switched between the two bands by the BAND pin, and two 4-bit MIM banks, trimmed in production, pull the two matched frequencies back to the band centres. The coils and the transformer are lumped models with Q of 10 and k of 0.6, outside the core.

## 1. Block diagram

```
          2.2 pF      Lg 4.1 nH (k = 0.6)                           VDD --LL 2.85 nH--+
RF_IN --||------[ primary ]------+ gate                                                |
                                 |        +--------------+  out                         +--> RF_OUT
                             trim_gs      | M2  100 um   |------------+-----------------+    (mixer)
                           (gate-source)  | M1  280 um   |            |
           [ secondary L2 3 nH ]--+ sec   +--------------+       band_switch
           |                      |            src |             (BAND = 1: 2.45 GHz)
        C2 (MIM)              trim_sec            Ls 0.6 nH
           |                      |                |            bias (replica loop) --> vbias
          VSS                    VSS              VSS                decap VDD-VSS
```

The drawn core, duet_core, holds the cascode, the bias, both trim banks, the band switch and the decoupling. Each block is one SPICE subcircuit in `circuit/core/`; the match, the coils and the top cell duet_lna are in `circuit/`. The layout is drawn by `layout/duet_core.py` from the kit's SG13_dev cells, and make writes it to `build/gds/duet_core.gds` (127,900 um2, 250 by 511 um).

The bias holds M1's gm, not its current, so that trim codes set once at 1.2 V and 27 C hold at every supply and temperature. Two replica branches copy the cascode, each an M2 copy with its gate on VDD over an M1 copy, so that their drains follow the supply as M1's does. An error amplifier makes the two branch currents equal, and the degeneration of the wide branch then sets the gm of the replica finger, which is one of M1's own 10 um RF fingers drawn in M1's row.

The pins are listed in the table below.

| Pin | Function |
|---|---|
| rf_in | RF input, AC-coupled by the 2.2 pF DC block |
| rf_out | RF output into the mixer, DC at VDD through LL |
| vdd, vss | 1.2 V supply and ground |
| band | 1 selects the 2.45 GHz band, 0 the 5.25 GHz band |
| sec0..sec3 | secondary trim code, binary, mid-scale 8 (code 0 is the least capacitance) |
| gs0..gs3 | gate-source trim code, binary, mid-scale 8 |

## 2. Results

Every figure below is from the extracted layout of duet_core inside the schematic top cell, from one `signoff run signoff/duet.toml` at commit 5667850 over the four corners of the specification (tt, ss_hot, ss_cold and ff_cold) and the project corner of slow transistors with bcs passives (ss/bcs), with ten mismatch samples on the trim and bias rows. The rf bench trims each part at 1.2 V and 27 C and holds its codes at the corner's own supply and temperature. The table gives the typical figure and the worst over corners and samples, and the datasheet (Duet dual-band LNA, section 4) gives every row with its conditions, the model's accuracy, the trim procedure and the curves.

| Figure | tt | Worst | Limit |
|---|---|---|---|
| S11, 2.40-2.50 GHz, worst | -18.9 dB | -18.0 dB (ff_cold) | -8 dB |
| S11, 5.15-5.35 GHz, worst | -17.6 dB | -16.4 dB (ss_hot) | -8 dB |
| S11 minimum from 2.45 GHz after trim | 0.25 % | 0.51 % (ss/bcs, sample 4) | 2 % |
| S11 minimum from 5.25 GHz after trim | 0.49 % | 1.08 % (ss_hot, sample 8) | 2 % |
| S11 minima from the centres at code 8 (untrimmed) | 1.10 %, 2.12 % | 4.35 %, 5.81 % | printed |
| Gain into the mixer load, 2.40-2.50 GHz, least | 22.9 dB | 20.5 dB (ss_hot) | 10 dB |
| Gain into the mixer load, 5.15-5.35 GHz, least | 28.1 dB | 27.4 dB (ss_hot) | 10 dB |
| Noise figure, 2.40-2.50 GHz, worst | 2.72 dB | 3.15 dB (ss_hot) | 5.0 dB |
| Noise figure, 5.15-5.35 GHz, worst | 2.75 dB | 3.41 dB (ss_hot) | 5.5 dB |
| Noise figure at 2.45 GHz | 2.48 dB | | 4.0 dB (stretch, tt) |
| Gain less supply-to-output gain, 2.45 / 5.25 GHz | 37.4 / 51.6 dB | 36.4 / 50.1 dB (ss/bcs) | 20 dB |
| Rollett K, least over 0.1-20 GHz | 3.25 | 2.37 (ff_cold) | 1 |
| Transient gain of a 2.45 and a 5.25 GHz tone, least | 22.8 dB | 20.2 dB (ss_cold), see below | 10 dB |
| Core current after supply ramps | 5.91 mA | 4.70 mA (ss_cold) | 1 mA |
| Start-up time, supply at 90% to core current within 5% | 1.18 us | 1.50 us (ss_cold) | 10 us |
| Supply power | 7.77 mW | | 10 mW (tt) |
| Model's matched frequencies against the transistors', 2.45 / 5.25 GHz | 0.13 / 0.01 % | 0.15 / 0.24 % (ss_hot) | 3 % |
| IIP3 at 2.45 GHz | -1.31 dBm | | -12 dBm (stretch, tt) |
| Bias loop phase margin, least | 71.8 deg | 62.5 deg (ff_cold, sample 6) | 45 deg (project row) |

The verdict of that run is SIGNOFF OPEN, with one row open: the transient gain cannot be measured on the extraction at ss_hot, because the extraction gives the RF device model to plain bias devices and the transient then stops at its first step. This is a fault of the sign-off tool's extraction and is listed as such in `signoff/pending`, where `make standin` holds the schematic to the row at ss_hot (18.9 dB). The drawn core's own configuration (`signoff/duet_core.toml`) passes DRC and LVS with its layout fault caught. The two circuit faults (a DC block a decimal place too small, and the transformer's windings swapped, which moves both of the model's matched frequencies) are caught by the typical function row and the trim_high row.

Schematic and extraction are compared at tt, codes 8 and 8, in the table below (`signoff sim signoff/duet.toml rf --corner tt --samples 0`, with and without `--schematic`, and an ac sweep of the same netlists for the schematic's minima). The match is centred on the extraction, and the schematic can no longer be trimmed at tt: its 5.25 GHz minimum lies below the centre even at gate-source code 0. On the first drawn core, before the match was re-centred, the 5.25 GHz minimum lay 9.8% above its centre on the extraction against 0.55% on the schematic (Design failures, section 9).

| Figure at codes 8 and 8 | Schematic | Extracted |
|---|---|---|
| gm of M1 at the ports | 57.3 mS | 57.3 mS |
| S11 minimum, low band | 2.404 GHz (-1.9 %) | 2.422 GHz (-1.1 %) |
| S11 minimum, high band | 5.082 GHz (-3.2 %) | 5.138 GHz (-2.1 %) |
| S11 at the low minimum | -26.3 dB | -27.3 dB |
| S11 at the high minimum | -27.9 dB | -18.6 dB |

## 3. Use

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv, GNU make, and `signoff`, the sign-off command that judges the benches against the locked limits. The Python packages are pinned in `requirements.txt` and installed into `build/venv` by make.

```
make              # the core layout, then every bench at tt and the table of results
make check        # the test command: unit tests, the open items, then signoff run on each configuration
make crossings    # block benches at the crossings, outside CI, recorded in the Crossings document
make sparams      # Touchstone files for integrators, outside CI, recorded in the Records document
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
