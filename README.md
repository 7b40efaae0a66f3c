# saslin

saslin is a linear pixel column readout for quantitative imaging on IHP SG13G2. One 4T pixel reads its floating diffusion (FD) through a PMOS source follower that sits in its own n-well with the bulk on its source, so the follower has no body effect and its gain does not move with the signal level. The follower drives a column line loaded by a cascoded PMOS current source. A folded-cascode OTA with cap_cmim units performs correlated double sampling with gains of 1, 2 and 4, and a SystemVerilog sequencer on the 1.2 V supply times each row through level shifters. The tx and rst row lines fall through ramp drivers, so that TX does not pump charge back into the photodiode and RST leaves little charge on FD. Every device is a sg13_hv transistor at 3.3 V, apart from the 1.2 V input stage of the level shifters. The pixel, the column source and the column amplifier are drawn.

```
 pd --TX--+-- FD --| SF pmos, well = col |-- col --+-- Cin --+-- OTA -- out (1 pF)
          |   |             | drain          |  (2 pF)   |  Cf -+    |
        RST  cap_cmim      RS -- vss      column source    reset switch
          |                              (cascoded pmos, 2 uA)
        vrst
 bias_tree (iref 5 uA) -- vbp vbpc vbn vbnc -- column source, OTA, row drivers
 sequencer (vddl) -- level shifters (vddl to vdd) -- rst tx sel amp_rst en_g2 en_g4
                     tx, rst -- tx_driver (ramped fall) -- TX and RST gates
```

## Results

The figures come from three runs, named the same way in the datasheet (section 5.1):

| Run | What was run |
|---|---|
| R1 | `signoff run signoff/saslin.toml` on commit 3020313, at tt, ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C): SIGNOFF PASS |
| R2 | `signoff run` of signoff/column_amp.toml, pixel.toml and column_source.toml on commit ccef73b: SIGNOFF PASS for each |
| R3 | `make crossings` on commit 888dd7c, ten crossed corners (the crossed-corner record) |

The pixel, the column source and the column amplifier are simulated from their extracted layouts (capacitance only) in every bench that holds them. The bias tree, the level shifters, the row drivers and the NMOS twin are simulated from their schematic netlists with estimated wire loads. signoff's own table marks a row "on the schematic" whenever a bench holds any block without a layout, so it marks every circuit row of R1 that way. The noise figures are .noise estimates of two frozen configurations, because ngspice has no periodic noise analysis.

| Row | Limit | Netlist | tt | Worst corner | Run |
|---|---|---|---|---|---|
| Chain gain error, worst of four rows | at most 5 % | drawn blocks extracted | 0.739 % | 0.796 % (ff_hot) | R1 |
| Charge nonlinearity, gain 1 | at most 1.5 % (stretch 0.7 %) | drawn blocks extracted | 0.0424 % | 0.0462 % (ff_hot) | R1 |
| Charge nonlinearity, 20 fF and 2 pF row lines (project) | at most 1.5 % | drawn blocks extracted | 0.0407 % | 0.0484 % (ff_hot, 20 fF) | R1 |
| Follower NL over NMOS twin | at most 0.5 | pixel extracted | 0.0158 | tt only | R1 |
| Gain-4 error, mean -3 sigma of 30 samples | within 1 % (0.8 % target) | amplifier extracted | -0.653 % | -0.679 % (ff_hot) | R1 |
| Settling to 0.1 % at gain 4 | at most 500 ns (400 ns target) | amplifier extracted | 381.9 ns | 396.0 ns (ss_hot) | R1 |
| OTA phase margin, gain 1 | at least 60 deg | amplifier extracted | 85.5 deg | 85.2 deg (ss_cold) | R1 |
| Phase margin, reset phase (project) | at least 60 deg | amplifier extracted | 64.3 deg | 63.8 deg (ss_cold) | R1 |
| Noise at FD, gain 4 (estimate) | at most 400 uV | drawn blocks extracted | 197 uV | 226 uV (ff_hot) | R1 |
| Dynamic range (stretch) | at least 70 dB | drawn blocks extracted | 72.2 dB | 70.97 dB (ff_hot) | R1 |
| Column supply current | at most 120 uA (102 uA target) | drawn blocks extracted | 91.3 uA | tt only | R1 |
| Bias start-up | at most 50 us | amplifier extracted | 1.52 us | 2.31 us (ss_cold) | R1 |
| Model against transistors, charge nonlinearity curves | at most 0.2 % | model; drawn blocks extracted | 0.0086 % | 0.0086 % (tt) | R1 |
| Post-reset FD level, both row loads (project) | at least 1.42 V | drawn blocks extracted | 1.468 V | 1.467 V (ff_hot) | R1 |
| Row line above vdd, 20 fF and 2 pF (project) | at most 0.1 V | schematic | 3.3 mV | 4.9 mV (ss_hot, 20 fF) | R1 |
| Level shifter, ss -20 C, vddl 1.08 V, vdd 3.6 V (project) | at most 10 ns | schematic | | 2.68 ns | R1 |
| Sequencer testbench, failed checks | 0 | logic | 0 | no corners | R1 |
| Sequencer reset test, unknown outputs | 0 | logic | 0 | no corners | R1 |
| Sequencer flow, routing violations | 0 | routed | 0 | slow and fast | R1 |
| Sequencer flow, worst setup / hold slack, 5 % derate | at least 0 ns | routed | 38.38 / 0.195 ns | slow and fast | R1 |
| Settling, column_amp alone | at most 500 ns | extracted | 381.9 ns | 396.0 ns (ss_hot) | R2 |
| Charge nonlinearity, pixel alone | at most 1.5 % | extracted, others as fixtures | | 0.0468 % (ff_hot) | R2 |
| Charge nonlinearity, column source alone | at most 1.5 % | extracted, others as fixtures | | 0.0552 % (ff_hot) | R2 |

The drawn cells are given in the table below (R2).

| Cell | Size | Extracted wiring | Note |
|---|---|---|---|
| column_amp | 27,808 um2 | 861 fF | sum to out 1.395 fF, of which Cf's own share is 1.252 fF |
| pixel | 5.80 x 8.90 um | 7.3 fF | FD wiring 1.364 fF (plan 0.5 fF, missed), FD to rst 0.017 fF, FD to tx 0.019 fF |
| column_source | 6.58 x 23.48 um | 15.2 fF | wider than the 5.80 um pixel pitch |

Seven planted faults are caught: in signoff/saslin.toml the follower's well tapped to vss in the drawn pixel (follower NL row), the FD capacitor's bottom plate on the column (model agreement), the tx_driver ramp gate held on vss (row line peak), gain code 11 decoded to gain 4 and every sequencer step half as long (sequencer testbench); in signoff/column_amp.toml a missing top-plate strap in the capacitor array, and in signoff/pixel.toml the follower's well tap on vss (both LVS). signoff/pending holds one row, the pixel's FD wiring budget, which three recorded attempts and more did not reach (design failure log, 4.8).

![column_amp layout](doc/column_amp_layout.png)

![pixel layout](doc/pixel_layout.png) ![column source layout](doc/column_source_layout.png)

The layout pictures are generated by `make layout-plot` from the drawn cells.

## Use

```
make          # netlists, layout and sequencer from source, then the whole chain at typical
make test     # everything from source, tcltest suite, signoff run on every configuration
```

`make layout` draws column_amp, the pixel and the column source into build/layout, `make layout-plot` renders their pictures, `make crossings` runs signoff on the crossed-corner configuration and writes its table to doc/crossings_table.md (about 8 minutes on 8 cores), `make flow` takes the sequencer through the stock OpenROAD flow into build/flow, `make model-params` writes the model's typical parameter file, `make sweep` runs 101 charges through the model at every corner and the transistors at tt (about 15 minutes), and `make datasheet` redraws the datasheet's curves.

The project needs `signoff`, the machine's sign-off command, whose last line gives the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with XSPICE and the Icarus co-simulation library, xschem, Magic, Icarus Verilog 13, tclsh with tcltest, OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME`, and the ihp-sg13g2 kit under `$PDK_ROOT`; signoff runs KLayout and netgen for the drawn cells. `.ci/run` checks for these and runs `make test`. `make layout-plot` the klayout module of `$PYTHON_EXE`, and `make datasheet` and `make sweep` gnuplot (installed by the target if missing).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | column_amp.spice and saslin_column.spice, the hierarchy above the leaves |
| benches/ | ngspice decks, their Tcl post scripts, the shared measurements (measure.tcl) and the column's cells and benches (column.toml) |
| rtl/ | sequencer.sv |
| tb/ | the sequencer's self-checking testbench, its reset test and run.sh |
| model/ | real-number model (saslin_column.sv), its bench, fits, sweep and typical parameter file |
| flow/ | the sequencer's OpenROAD flow script, configuration, SDC and report reader |
| layout/ | column_amp.tcl, pixel.tcl and column_source.tcl (Magic), and plot.py |
| crossings/ | crossed-corner configuration, run by signoff outside CI |
| signoff/ | the locked limits files, saslin.toml, column_amp.toml, pixel.toml, column_source.toml, pending |
| tests/ | tcltest suite for the measurements, post scripts, model, fits and flow reports, cases/, faults/ |
| doc/ | datasheet, design review record, design failure log, crossings record, model sweep, generated pictures and their generators |
