# Duet: dual-band LNA on IHP SG13G2

Duet is a low-noise amplifier IP for a Wi-Fi and Bluetooth combo receiver on IHP SG13G2, at 1.2 V with sg13_lv devices. One input pin, RF_IN, is matched at 2.45 GHz and 5.25 GHz at once by a dual-resonant transformer match in series with the gate of an inductively degenerated cascode. The LC load is switched between the two bands by the BAND pin, and two 4-bit MIM banks, trimmed in production, pull the two matched frequencies back to the band centres. The coils and the transformer are lumped models with Q of 10 and k of 0.6, outside the core.

## 1. Block diagram

```
           10 pF      Lg 3.3 nH (k = 0.6)                           VDD --LL 2.85 nH--+
RF_IN --||------[ primary ]------+ gate                                                |
                                 |        +--------------+  out                         +--> RF_OUT
                             trim_gs      | M2  100 um   |------------+-----------------+    (mixer)
                           (gate-source)  | M1  280 um   |            |
           [ secondary L2 3 nH ]--+ sec   +--------------+       band_switch
           |                      |            src |             (BAND = 1: 2.45 GHz)
        C2 (MIM)              trim_sec            Ls 0.5 nH
           |                      |                |                 bias --> vbias
          VSS                    VSS              VSS                decap VDD-VSS
```

The drawn core, duet_core, holds the cascode, the bias, both trim banks, the band switch and the decoupling. Each block is one SPICE subcircuit in `circuit/core/`; the match, the coils and the top cell duet_lna are in `circuit/`. The layout is drawn by `layout/duet_core.py` from the kit's SG13_dev cells, and make writes it to `build/gds/duet_core.gds`.

The pins are listed in the table below.

| Pin | Function |
|---|---|
| rf_in | RF input, AC-coupled by the 10 pF DC block |
| rf_out | RF output into the mixer, DC at VDD through LL |
| vdd, vss | 1.2 V supply and ground |
| band | 1 selects the 2.45 GHz band, 0 the 5.25 GHz band |
| sec0..sec3 | secondary trim code, binary, mid-scale 8 (code 0 is the least capacitance) |
| gs0..gs3 | gate-source trim code, binary, mid-scale 8 |

## 2. Results at the typical corner

The figures below come from `make` (signoff sim of each bench at tt, 1.2 V and 27 C, without mismatch samples). They are schematic figures: the core is not drawn or extracted yet. The production search at 1.2 V and 27 C kept the mid-scale codes (sec 8, gs 8).

| Figure | Value | Limit |
|---|---|---|
| S11, 2.40-2.50 GHz, worst | -18.7 dB | -8 dB |
| S11, 5.15-5.35 GHz, worst | -16.8 dB | -8 dB |
| S11 minimum from 2.45 GHz after trim | 0.10 % | 2 % |
| S11 minimum from 5.25 GHz after trim | 0.55 % | 2 % |
| S11 minimum from the centres at code 8 (untrimmed) | 0.10 %, 0.55 % | printed |
| Gain into the mixer load, 2.40-2.50 GHz, least | 22.3 dB | 10 dB |
| Gain into the mixer load, 5.15-5.35 GHz, least | 27.2 dB | 10 dB |
| Noise figure, 2.40-2.50 GHz, worst | 3.08 dB | 5.0 dB |
| Noise figure, 5.15-5.35 GHz, worst | 2.73 dB | 5.5 dB |
| Noise figure at 2.45 GHz | 2.76 dB | 4.0 dB (stretch) |
| Gain less supply-to-output gain, 2.45 / 5.25 GHz | 36.9 / 51.6 dB | 20 dB |
| Rollett K, least over 0.1-20 GHz | 2.27 | 1 |
| Transient gain of a 2.45 and a 5.25 GHz tone, least | 23.0 dB | 10 dB |
| Core current after supply ramps | 6.10 mA | 1 mA |
| Start-up time, supply at 90% to core current within 5% | 6.4 us | 10 us |
| Supply power | 7.88 mW | 10 mW |
| IIP3 at 2.45 GHz | -1.90 dBm | -12 dBm (stretch) |

Over the four corners and the ten mismatch samples of the trim rows (`signoff run signoff/duet.toml`, schematic), every row is met but one: after trim, the 5.25 GHz minimum lies up to 2.18% from its centre at ss_cold (5 of the 40 trimmed parts miss 2%), because the codes set at 1.2 V and 27 C do not follow the drift to 1.08 V and -40 C. The model rows have no bench yet. It is listed in `signoff/pending` with the other open items.

## 3. Use

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv, GNU make, and `signoff`, the sign-off command that judges the benches against the locked limits. The Python packages are pinned in `requirements.txt` and installed into `build/venv` by make.

```
make            # the core layout, then every bench at tt and the table of results
make check      # the test command: unit tests, the open items, then signoff run on each configuration
make crossings  # block benches at the crossings, outside CI (doc/crossings.rst)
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
