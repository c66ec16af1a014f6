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

Figures are from the clean-clone run of `.ci/run` on be9539e on 2026-12-21, with the mismatch samples of each row
where it has them. In that run one of the three adc runs at ff_hot stopped with a time step too small, so kayshape
ended SIGNOFF FAIL and the adc rows have no ff_hot figure; the adc bench now runs such a run once more at the tighter
tolerance. Every other row was met except residue_gain, which is on `signoff/pending`, and mdac_core was SIGNOFF PASS.
The whole converter, residue_gain and the block runs of the sndr bench use the extracted layout of mdac_core, every
other block its schematic, and the SNDR is taken on the real-number model with those block parameters. The limits are
the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC codes from the end-point line, 12 inputs spread evenly over +-0.49 V | <= 2 LSB | 1.18 | 2.00 | no figure | adc (extracted core) |
| Raw offset and gain error before trim, the same 12 inputs | reported | -0.5 LSB, 0.94 % | 0.0 LSB, 0.32 % | no figure | adc (extracted core) |
| Wake time, EN to the first good code | <= 1.5 us | 0.800 | 1.000 | no figure | adc (extracted core), WAIT = 6 |
| Active power, both supplies, sequencer excluded | <= 2.4 mW | 1.89 | | | adc (extracted core); the routed sequencer adds 0.17 mW (flow, 0.5 transitions a clock) |
| Model against transistors on the same 12 inputs, not claimed beyond +-0.49 V | <= 1 LSB | 1 | 1 | no figure | adc, model with block parameters |
| SNDR, -1 dBFS at 49.7 kHz, 16-word average | >= 62 dB | 70.23; seeds 69.60 to 70.26 | seeds 66.81 to 69.90 | seeds 69.13 to 69.61 | sndr, model with block parameters |
| Powered-down AVDD current | <= 250 nA | | | 76.6 | adc_off |
| Residue gain, worse bank, 10 samples | 1.996 to 2.004 | 1.9958 to 1.9987 | 1.9946 to 2.0084 | 1.9943 to 1.9976 | mdac_gain (extracted core); 26 of 30 samples gave a figure (pending) |
| Op-amp differential phase margin | >= 60 deg | 82.9 | 83.2 | 81.8 | opamp_loop |
| Op-amp CM phase margin | >= 45 deg | 80.3 | 82.1 | 80.7 | opamp_loop |
| Op-amp loop crossover | >= 90 MHz | 102.3 | 110.2 | 95.5 | opamp_loop |
| Op-amp recovery from an output kick | <= 200 uV | | 16.7 | | opamp_kick |
| Integrator CM phase margin | >= 45 deg | 83.3 | 86.9 | 78.6 | gmc_loop |
| Integrator Gm Ro at the swing ends | >= 20 | 54.4 | 48.3 | 56.2 | gmc_loop |
| Bias start-up, EN and 100 us supply ramp | <= 500 ns | 138.1 | 169.2 | 118.9 | bias_start |
| Bias off current | <= 30 nA | | | 4.9 | bias_start |
| Loop feedback Ifb / (Gm Vref), 10 samples | 0.97 to 1.03 | 0.9965 to 1.0077 | | | ifb_ratio |
| Comparator threshold error, mean +- 3 sigma, 10 samples | +-10 mV | HI -6.35 to 4.05, LO -5.65 to 4.34 | | | comparator (static preamps) |
| Comparator decision at 1 mV | <= 1 ns | 0.44 | 0.63 | 0.39 | comparator |
| Bootstrapped switch on-resistance | <= 340 ohm | | 127 | | switch_ron |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | | logic |
| Sequencer slack setup, hold; violations | >= 0, >= 0; 0 | 18.8, 0.07 ns; 0 | | | flow |

The stretch rows print wake_time_stretch (0.8 us) at 0.7997 us at tt and 0.9998 us at ss_cold, and sndr_stretch
(68 dB) from 66.81 dB, below it at ss_cold samples 1 and 2.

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
| `doc/` | datasheet, block interfaces, real-number model, design review, design notes, plots (made by `scripts/plots.py`) |
