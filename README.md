# kayshape

kayshape is a noise-shaping cyclic ADC for the optical-power monitor of an optical-link transceiver, on IHP SG13G2
sg13_lv devices at 1.2 V. One fully differential MDAC with two capacitor banks runs six 1.5-bit cycles on each sample.
Its last residue is held on a capacitor and measured during the next frame by a continuous-time first-order Gm-C loop
(MASH 0-1), so a 9-bit word leaves every 200 ns and the host's 16-word average resolves far below one LSB. The
converter is duty-cycled: it wakes in about a microsecond and leaks little while off.

```
 INP,INN --+--> mdac_core (op-amp, CMFB, banks A and B) --+--> hold H0/H1 --> Gm-C integrator --> loop comparator --> DS_BIT
           |          ^ DAC: VREFP, VCM, VREFN            |         ^ switched-current 1-LSB feedback <-----'
           +--> comparator pair (+-Vref/4) <--- residue --'
                      | CMP_HI, CMP_LO                       bias_beta (EN) -> every bias current, VCMI
 CLK -> phasegen -> swdrv -> every switch       kayshape_seq (SystemVerilog): roles, digits, WORD[8:0], VALID
```

## Results

Figures are from schematic runs of `signoff sim signoff/kayshape.toml BENCH --corner C`, of adc, adc_off and
mdac_gain on 2026-12-20 and of the other benches on 2026-12-19. The clean-clone run of `.ci/run` on 2026-12-20
(`signoff run`, SIGNOFF OPEN) gave the same worst figure for every row. The limits are the specification's, and
`signoff/pending` lists what is not met.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC codes from the end-point line | <= 2 LSB | 0.55 | 1.36 | 0.64 | adc |
| Wake time, EN to the first good code | <= 1.5 us | 0.863 | 0.863 | 0.863 | adc |
| Active power, both supplies | <= 2.4 mW | 1.19 | 0.69 | 1.87 | adc |
| Powered-down AVDD current | <= 250 nA | | | 1343.5 (missed) | adc_off |
| Residue gain, worst bank, 10 mismatch samples | 1.996 to 2.004 | 1.982 to 2.003 (missed) | 1.986 to 2.002 (missed) | 1.980 to 2.005 (missed) | mdac_gain |
| Op-amp differential phase margin, lowest load | >= 60 deg | 84.9 | 84.5 | 85.3 | opamp_loop |
| Op-amp CM phase margin | >= 45 deg | 107.2 | 105.4 | 104.4 | opamp_loop |
| Integrator CM phase margin | >= 45 deg | 84.8 | 88.2 | 80.9 | gmc_loop |
| Bias start-up, EN and supply ramp | <= 500 ns | 141 | 171 | 166 | bias_start |
| Loop feedback Ifb / (Gm Vref) | 0.97 to 1.03 | 0.981 | 0.983 | 0.981 | ifb_ratio |
| Bootstrapped switch on-resistance | <= 340 ohm | | 126 | | switch_ron |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | | logic |
| Sequencer slack setup, hold; violations | >= 0, >= 0; 0 | 18.8, 0.07 ns; 0 | | | flow |
| SNDR on the model | >= 62 dB | not built | | | sndr |

## Use

On a fresh machine with the tools below on PATH and the kit in `$PDK_ROOT`:

```
make convert      # one conversion run of the whole converter at the typical corner
make test         # builds the netlists and the sequencer, then runs the tests (what CI runs)
```

CI (`.ci/run`) installs pytest, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Sign-off

`signoff` is the project's sign-off tool and the project needs it. It runs the benches at the typical, slow-cold and
fast-hot corners and holds each figure to the specification's limits in `signoff/kayshape.limits.toml`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason.

## Tools

ngspice 45 with d_cosim and Icarus Verilog, xschem, Yosys, Magic, Netgen, KLayout, OpenROAD, Python 3 with NumPy and
pytest, and the IHP SG13G2 kit.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, xschem schematics and symbols |
| `spice/` | the levels above: mdac_core (the switched-capacitor array), mdac, subadc, dsm, kayshape_ana |
| `rtl/` | the sequencer kayshape_seq |
| `model/` | the real-number model |
| `bench/` | ngspice decks and command benches |
| `tb/` | SystemVerilog benches |
| `scripts/` | measurement code |
| `tests/` | pytest tests, cases and planted faults |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | block interfaces, design review, design notes |
