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

Figures are from `signoff sim signoff/kayshape.toml BENCH` runs on 2026-12-20 at the corner named, with the mismatch
samples of each row where it has them, and the whole-converter, residue and power-down figures from the clean-clone run
of `.ci/run` on 1f89d36 (SIGNOFF OPEN for kayshape, SIGNOFF PASS for mdac_core). residue_gain and the whole converter
use the extracted layout of mdac_core; every other block is simulated from its schematic. The limits are the
specification's, and `signoff/pending` lists what is not met.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC codes from the end-point line | <= 2 LSB | 1.18 | 1.91 | 1.27 | adc (extracted core) |
| Wake time, EN to the first good code | <= 1.5 us | 0.900 | 1.500 | 0.900 | adc (extracted core) |
| Active power, both supplies | <= 2.4 mW | 1.84 | | | adc (extracted core) |
| Powered-down AVDD current | <= 250 nA | | | 76.6 | adc_off |
| Residue gain, worse bank | 1.996 to 2.004 | 1.9924 (missed) | no figure | 2.0039 | mdac_gain (extracted core) without mismatch; 9 of 30 samples in CI gave 1.9924 to 2.0240, the rest failed in the fit (pending) |
| Op-amp differential phase margin | >= 60 deg | 80.5 | 82.4 | 78.3 | opamp_loop |
| Op-amp CM phase margin | >= 45 deg | 79.6 | 81.8 | 79.0 | opamp_loop |
| Op-amp loop crossover | >= 90 MHz | 106.0 | 111.4 | 103.9 | opamp_loop |
| Op-amp recovery from an output kick | <= 200 uV | | 16.6 | | opamp_kick |
| Integrator CM phase margin | >= 45 deg | 83.3 | 86.9 | 78.6 | gmc_loop |
| Integrator Gm Ro at the swing ends | >= 20 | 54.4 | 48.3 | 56.2 | gmc_loop |
| Bias start-up, EN and 100 us supply ramp | <= 500 ns | 138.1 | 169.2 | 118.9 | bias_start |
| Bias off current | <= 30 nA | | | 4.9 | bias_start |
| Loop feedback Ifb / (Gm Vref), 10 samples | 0.97 to 1.03 | 0.9965 to 1.0077 | | | ifb_ratio |
| Comparator threshold error, mean +- 3 sigma | +-10 mV | -15.2 to 12.8 (missed) | | | comparator |
| Comparator decision at 1 mV | <= 1 ns | 0.69 | 0.92 | 0.57 | comparator |
| Bootstrapped switch on-resistance | <= 340 ohm | | 127 | | switch_ron |
| MDAC array (Cs + Cf) / Cf, extracted | 1.998 to 2.002 | 1.9998, 1.9996 | 1.9998, 1.9997 | 1.9997, 1.9996 | mdac_core_ratio |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | | logic |
| Sequencer slack setup, hold; violations | >= 0, >= 0; 0 | 18.8, 0.07 ns; 0 | | | flow |
| Model agreement, SNDR on the model | <= 1 LSB, >= 62 dB | not built | | | adc, sndr |

The mdac_core layout passes the kit's DRC and an LVS match (`signoff run signoff/mdac_core.toml`). The converter's
three supply gates are thick-oxide sg13_hv_pmos devices used only as power switches, the one device type outside
sg13_lv (see the design review, finding D6).

## Use

On a fresh machine with the tools below on PATH and the kit in `$PDK_ROOT`:

```
make convert      # one conversion run of the whole converter at the typical corner
make test         # builds the netlists, the sequencer and the layout, then runs the tests (what CI runs)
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
| `layout/` | the Magic script of mdac_core (`make layout` draws it into `build/layout`) |
| `flow/` | the OpenROAD run of the sequencer |
| `rtl/` | the sequencer kayshape_seq |
| `model/` | the real-number model |
| `bench/` | ngspice decks and command benches |
| `tb/` | SystemVerilog benches |
| `scripts/` | measurement code |
| `tests/` | pytest tests, cases and planted faults |
| `signoff/` | configurations (kayshape of kind models, mdac_core of kind analog), locked limits and the pending list; `signoff/crossed/` holds the crossed corners that `make crossings` runs outside CI |
| `doc/` | block interfaces, design review, design notes, model parameters |
