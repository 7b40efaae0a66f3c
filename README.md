# saslin

saslin is a linear pixel column readout for quantitative imaging on IHP SG13G2. One 4T pixel reads its floating diffusion (FD) through a PMOS source follower that sits in its own n-well with the bulk on its source, so the follower has no body effect and its gain does not move with the signal level. The follower drives a column line loaded by a cascoded PMOS current source. A folded-cascode OTA with cap_cmim units performs correlated double sampling with gains of 1, 2 and 4, and a SystemVerilog sequencer on the 1.2 V supply times each row through level shifters. Every device is a sg13_hv transistor at 3.3 V, apart from the 1.2 V input stage of the level shifters.

```
 pd --TX--+-- FD --| SF pmos, well = col |-- col --+-- Cin --+-- OTA -- out (1 pF)
          |   |             | drain          |  (2 pF)   |  Cf -+    |
        RST  cap_cmim      RS -- vss      column source    reset switch
          |                              (cascoded pmos, 2 uA)
        vrst
 bias_tree (iref 5 uA) -- vbp vbpc vbn vbnc -- column source, OTA, tx_driver
 sequencer (vddl) -- level shifters (vddl to vdd) -- rst tx sel amp_rst en_g2 en_g4
                                     tx -- tx_driver (slow fall) -- TX gate
```

## Results

The table below is from `signoff run signoff/saslin.toml` as `make test` ran it in a clean clone on 2026-12-22, on the schematic netlists with their estimated wire loads (no layout yet), at the four corners of the limits file: tt, ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C). The noise figures are .noise estimates of two frozen configurations, because ngspice has no periodic noise analysis.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Chain gain error, worst row | at most 5 % | 0.65 % | 0.74 % (ff_hot) |
| Charge nonlinearity, gain 1 | at most 1.5 % (stretch 0.7 %) | 0.091 % | 0.091 % (tt) |
| Follower NL over NMOS twin | at most 0.5 | 0.016 | tt only |
| Gain-4 error, mean -3 sigma of 30 samples | within 1 % | -0.60 % | -0.63 % (ff_hot) |
| Settling to 0.1 % at gain 4 | at most 500 ns | 391 ns | 412 ns (ss_hot) |
| OTA phase margin, gain 1 | at least 60 deg | 89.9 deg | 89.8 deg (ff_hot) |
| Phase margin, reset phase (project) | at least 60 deg | 76.1 deg | 75.6 deg (ss_cold) |
| Noise at FD, gain 4 (estimate) | at most 400 uV | 276 uV | 313 uV (ff_hot) |
| Dynamic range (stretch) | at least 70 dB | 69.2 dB | 68.2 dB (ff_hot), missed |
| Column supply current | at most 120 uA | 65.9 uA | tt only |
| Bias start-up | at most 50 us | 1.7 us | 2.9 us (ss_cold) |
| Post-reset FD level (project) | at least 1.4 V | 1.427 V | 1.415 V (ff_hot) |
| C_FD at the top of the swing | | 5.47 fF | 5.04 to 5.90 fF |
| Level shifter, ss -20 C, vddl 1.08 V, vdd 3.6 V (project) | at most 10 ns | | 2.68 ns |

The model, the sequencer's own benches and flow, and the column amplifier's layout are not built yet; signoff/pending lists them.

## Use

```
make          # netlists from xschem, then the whole chain at typical
make test     # everything from source, tcltest suite, signoff run on every configuration
```

The project needs `signoff`, the machine's sign-off command, whose last line gives the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with XSPICE and the Icarus co-simulation library, xschem, Icarus Verilog, tclsh with tcltest, and the ihp-sg13g2 kit under `$PDK_ROOT`. `.ci/run` checks for these and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | column_amp.spice and saslin_column.spice, the hierarchy above the leaves |
| benches/ | ngspice decks, their Tcl post scripts and the shared measurements (measure.tcl) |
| rtl/ | sequencer.sv |
| signoff/ | saslin.limits.toml (locked copy), saslin.toml, pending |
| tests/ | tcltest suite for the measurements, cases/, faults/ |
| doc/ | design review record, design failure log |
