# Sizing tables

Two scripts simulate the kit's sg13_lv devices with ngspice and write the tables that the cells are sized from. Both run at the five corners of the specification (typical, slow, fast, sf and fs) with the PSP models of the IHP SG13G2 kit.

`gmid.py` sweeps VGS from 0 to 1.32 V in 10 mV steps on NMOS and PMOS devices 1 um wide, at lengths of 0.13, 0.2, 0.3, 0.5 and 1.0 um. The drain sits at half the corner's supply, and source and bulk are tied. Each table row gives ID/W, gm/ID, gm/gds and the intrinsic speed fT = gm/(2 pi Cgg) at one length and one VGS. Cgg includes the overlap capacitances, which PSP reports apart from its `cgg`.

`delay.py` drives an inverter, a NAND2 and a NAND3 from a 50 ps ramp into lumped loads of 2 to 50 fF. The gates are the project's own, all at L = 0.13 um, with unit widths of 0.15 um NMOS and 0.30 um PMOS for the inverter, 0.30 um for both in the NAND2, and 0.45 um NMOS and 0.30 um PMOS in the NAND3. Each is simulated at 1, 2, 4 and 8 times these widths. The switching input of a NAND is the one next to VSS, which is the slowest. Delays are taken between the 50 % crossings of input and output.

`header_length.py` takes a 10 um sg13_lv PMOS at lengths of 0.13 to 0.8 um and prints its off current at fast, 1.32 V and 105 C with the drain at 0.2 V (the periphery header in retention, VDDP collapsed) beside its on current at slow, 1.08 V and 105 C with 50 mV across it (the header in a read). Their ratio is what a header of a given strength leaks. It peaks at about 8,600 between 0.3 and 0.4 um and falls to 3,000 at 0.13 um and 7,700 at 0.8 um, so a longer header than the drawn 0.3 um would leak no less at the same drop. It writes `build/design/header_length/header_length.csv`.

## Running the scripts

You need ngspice on the PATH and `PDK_ROOT` set to the folder that contains `ihp-sg13g2`. From the top of the repository, run:

```
python3 design/gmid.py
python3 design/delay.py
python3 design/header_length.py
```

`make tables` runs both. Each script writes its own `.spiceinit` from `$PDK_ROOT` into every run folder, runs two ngspice processes at a time on one thread each, and prints every run as it starts and ends. A script stops with a message and a non-zero exit if the kit is missing, ngspice fails, its log holds an error, or a sweep or measure is missing. On an 8-core machine `gmid.py` takes about 4 s and `delay.py` about 27 s.

## Outputs

Each script clears and rewrites its own folder under `build/design/`, which is not committed. The two images are committed.

| Path | Contents |
| --- | --- |
| `build/design/gmid/nmos_typical.csv` and the other device and corner pairs | One row per length and VGS point with `id_per_w_ua_um`, `gm_id`, `gm_gds`, `cgg_f` and `ft_ghz` |
| `build/design/gmid/summary.csv` | VGS, gm/ID, gm/gds and fT at 1 uA/um for every device, corner and length |
| `build/design/delay/delay.csv` | Rise and fall delay (`rise_ps`, `fall_ps`) for every cell, corner, scale and load |
| `build/design/*/runs/` | Deck, `.spiceinit` and log of each ngspice run |
| `doc/img/gmid.png` | gm/ID against ID/W and intrinsic speed against gm/ID, at typical and slow |
| `doc/img/delay.png` | Slower of rise and fall delay against load, at typical and slow |

## Reading sizes from the tables

The logic gates in `cells/` are multiples of the unit gates above. Inverters of 0.3/0.6 um (NMOS/PMOS) are the 2x row, the 0.6/1.2 um clock and enable inverters of the control are the 4x row, and its 0.6/0.6 um NAND2 is the 2x NAND2 row. To size a gate, estimate its load from the gates and wire it drives, read the slower of rise and fall at the slow corner, and take the smallest scale that meets the stage's share of the cycle. Gates whose widths fall between two rows, such as the 0.6/0.5 um decoder NAND2, are read from the neighbouring rows. In this run the slow corner gave the largest delay for every gate and load. At sf the fall delay is 25 to 47 % longer than at typical but still below slow.

For a device in an analog path, choose gm/ID for the bias, read ID/W at that gm/ID and length from the device's table, and divide the bias current by it to get the width. gm/gds and fT at the same point then give the gain and the speed you can expect.

The figures below come from `python3 design/delay.py` and `python3 design/gmid.py` on this checkout.

| Case | typical | slow | sf |
| --- | --- | --- | --- |
| Inverter 1x, 10 fF, rise / fall (ps) | 122 / 97 | 192 / 152 | 129 / 126 |
| Inverter 2x, 10 fF, rise / fall (ps) | 73 / 78 | 109 / 124 | 77 / 107 |
| Inverter 4x, 50 fF, rise / fall (ps) | 151 / 161 | 230 / 259 | 156 / 223 |
| NAND2 2x, 10 fF, rise / fall (ps) | 85 / 84 | 128 / 131 | 89 / 118 |
| NAND2 2x, 20 fF, rise / fall (ps) | 137 / 136 | 209 / 216 | 142 / 193 |
| sg13_lv_nmos L = 0.13 um at 1 uA/um, gm/ID (1/V) and gm/gds | 22.9 and 18.9 | 20.6 and 16.3 | 26.2 and 20.0 |
| sg13_lv_nmos L = 0.5 um at 1 uA/um, gm/ID (1/V) and gm/gds | 21.2 and 28.8 | 16.9 and 22.5 | 25.6 and 30.8 |
| sg13_lv_pmos L = 0.5 um at 1 uA/um, gm/ID (1/V) and gm/gds | 15.1 and 126.9 | 12.7 and 116.7 | 17.6 and 109.3 |

Note that the NMOS gives far less intrinsic gain than the PMOS. At typical and 1 uA/um, gm/gds at L = 1 um is 35 for the NMOS and 170 for the PMOS.
