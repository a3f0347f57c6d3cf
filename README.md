# Duet: dual-band LNA on IHP SG13G2

Duet is a low-noise amplifier IP for a Wi-Fi and Bluetooth combo receiver on IHP SG13G2, at 1.2 V with sg13_lv devices. One input pin, RF_IN, is matched at 2.45 GHz and 5.25 GHz at once by a dual-resonant transformer match in series with the gate of an inductively degenerated cascode. The LC load is switched between the two bands by the BAND pin, and two 4-bit MIM banks, trimmed in production, pull the two matched frequencies back to the band centres. The coils and the transformer are lumped models with Q of 10 and k of 0.6, outside the core.

## 1. Block diagram

```
           10 pF      Lg 4.1 nH (k = 0.6)                           VDD --LL 2.85 nH--+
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
| rf_in | RF input, AC-coupled by the 10 pF DC block |
| rf_out | RF output into the mixer, DC at VDD through LL |
| vdd, vss | 1.2 V supply and ground |
| band | 1 selects the 2.45 GHz band, 0 the 5.25 GHz band |
| sec0..sec3 | secondary trim code, binary, mid-scale 8 (code 0 is the least capacitance) |
| gs0..gs3 | gate-source trim code, binary, mid-scale 8 |

## 2. Results

Every figure below is from the extracted layout of duet_core inside the schematic top cell, from one `signoff run signoff/duet.toml` over the four corners (tt, ss_hot, ss_cold and ff_cold), with ten mismatch samples on the trim and bias rows. The rf bench trims each part at 1.2 V and 27 C and holds its codes at the corner's own supply and temperature. The table gives the typical figure and the worst over corners and samples.

| Figure | tt | Worst | Limit |
|---|---|---|---|
| S11, 2.40-2.50 GHz, worst | -18.0 dB | -18.0 dB (tt) | -8 dB |
| S11, 5.15-5.35 GHz, worst | -18.3 dB | -17.5 dB (ss_hot) | -8 dB |
| S11 minimum from 2.45 GHz after trim | 0.26 % | 0.50 % (ss_hot, sample 4) | 2 % |
| S11 minimum from 5.25 GHz after trim | 0.07 % | 1.13 % (ss_hot, sample 8) | 2 % |
| S11 minima from the centres at code 8 (untrimmed) | 0.19 %, 0.73 % | 3.42 %, 4.29 % | printed |
| Gain into the mixer load, 2.40-2.50 GHz, least | 22.6 dB | 20.5 dB (ss_hot) | 10 dB |
| Gain into the mixer load, 5.15-5.35 GHz, least | 28.0 dB | 27.3 dB (ss_hot) | 10 dB |
| Noise figure, 2.40-2.50 GHz, worst | 2.76 dB | 3.11 dB (ss_hot) | 5.0 dB |
| Noise figure, 5.15-5.35 GHz, worst | 2.77 dB | 3.47 dB (ss_hot) | 5.5 dB |
| Noise figure at 2.45 GHz | 2.50 dB | | 4.0 dB (stretch, tt) |
| Gain less supply-to-output gain, 2.45 / 5.25 GHz | 37.1 / 51.4 dB | 36.8 / 51.0 dB (ff_cold) | 20 dB |
| Rollett K, least over 0.1-20 GHz | 3.14 | 2.42 (ff_cold) | 1 |
| Transient gain of a 2.45 and a 5.25 GHz tone, least | 23.1 dB | see below | 10 dB |
| Core current after supply ramps | 5.91 mA | 4.70 mA (ss_cold) | 1 mA |
| Start-up time, supply at 90% to core current within 5% | 1.17 us | 1.50 us (ss_cold) | 10 us |
| Supply power | 7.77 mW | | 10 mW (tt) |
| IIP3 at 2.45 GHz | -1.67 dBm | | -12 dBm (stretch, tt) |
| Bias loop phase margin, least | | 67.5 deg (tt, sample 6) | 45 deg (project row) |

The verdict of that run is SIGNOFF OPEN. Two rows are open. The model rows have no model yet. The transient gain row cannot be measured on the extraction at ss_hot, because the extraction gives the RF device model to plain bias devices and the transient then stops at its first step. This is a fault of the sign-off tool's extraction and is listed as such in `signoff/pending`, where `make standin` holds the schematic to the row at ss_hot (19.2 dB). The transient gain on the extraction is 23.1 dB at tt, 20.6 dB at ss_cold and 24.0 dB at ff_cold. The drawn core's own configuration (`signoff/duet_core.toml`) passes DRC and LVS with its layout fault caught.

Schematic and extraction are compared at tt in the table below (`signoff sim signoff/duet.toml rf --corner tt --samples 0`, with and without `--schematic`). The untrimmed errors are at codes 8 and 8, and the S11 figures at each netlist's own trim codes (sec 9 and gs 3 on the schematic, sec 9 and gs 7 on the extraction). The match is centred on the extraction. On the first drawn core, before that, the 5.25 GHz minimum lay 9.8% above its centre on the extraction against 0.55% on the schematic (Design failures, section 9).

| Figure | Schematic | Extracted |
|---|---|---|
| gm of M1 at the ports | 57.3 mS | 57.3 mS |
| S11 minimum from 2.45 GHz at code 8 | 0.95 % | 0.19 % |
| S11 minimum from 5.25 GHz at code 8 | 1.99 % | 0.73 % |
| Noise figure at 2.45 GHz | 2.55 dB | 2.50 dB |
| S11 worst, 2.40-2.50 / 5.15-5.35 GHz | -16.7 / -24.3 dB | -18.0 / -18.3 dB |

## 3. Use

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv, GNU make, and `signoff`, the sign-off command that judges the benches against the locked limits. The Python packages are pinned in `requirements.txt` and installed into `build/venv` by make.

```
make            # the core layout, then every bench at tt and the table of results
make check      # the test command: unit tests, the open items, then signoff run on each configuration
make crossings  # block benches at the crossings, outside CI, recorded in doc/
```

`make check` is what CI runs (`.ci/run`). Its last line is the verdict of `signoff run`. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list (`signoff/pending`), which `make check` prints.

## 4. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| circuit/ | top cell, match, lumped coil and transformer |
| circuit/core/ | the blocks of duet_core |
| layout/ | the KLayout script that draws duet_core |
| benches/ | ngspice decks, the bench surroundings, and the rf bench |
| duet/ | production trim procedure and RF measurement functions |
| tests/ | unit tests of the trim, the measurements and the rf bench's decks; planted faults in tests/faults/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures and crossings |
