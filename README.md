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

The table below is from `signoff run` on signoff/saslin.toml and signoff/column_amp.toml as `make test` ran them in a clean clone of commit f04a0e9 on 2026-12-22, at the four corners of the limits file: tt, ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C). column_amp (OTA, capacitor array and switches) is simulated from its extracted layout, capacitance only, in every bench that holds it; every other block is simulated from its schematic netlist with estimated wire loads. signoff's own table marks a row "on the schematic" whenever a bench holds any block without a layout, so it marks the amplifier rows that way too. The noise figures are .noise estimates of two frozen configurations, because ngspice has no periodic noise analysis.

| Row | Limit | Netlist | tt | Worst corner |
|---|---|---|---|---|
| Chain gain error, worst of four rows | at most 5 % | amplifier extracted | 1.09 % | 1.28 % (ff_hot) |
| Charge nonlinearity, gain 1 | at most 1.5 % (stretch 0.7 %) | amplifier extracted | 0.071 % | 0.071 % (tt) |
| Charge nonlinearity, 20 fF and 2 pF row lines (project) | at most 1.5 % | amplifier extracted | 0.069 % | 0.074 % (ff_hot, 20 fF) |
| Follower NL over NMOS twin | at most 0.5 | schematic | 0.016 | tt only |
| Gain-4 error, mean -3 sigma of 30 samples | within 1 % | amplifier extracted | -0.84 % | -0.89 % (ff_hot) |
| Settling to 0.1 % at gain 4 | at most 500 ns | amplifier extracted | 436 ns | 462 ns (ss_hot) |
| Settling, column_amp alone (column_amp.toml) | at most 500 ns | extracted | 436 ns | 462 ns (ss_hot) |
| OTA phase margin, gain 1 | at least 60 deg | amplifier extracted | 89.1 deg | 89.0 deg (ff_hot) |
| Phase margin, reset phase (project) | at least 60 deg | amplifier extracted | 74.8 deg | 74.4 deg (ss_cold, ss_hot) |
| Noise at FD, gain 4 (estimate) | at most 400 uV | amplifier extracted | 193 uV | 225 uV (ff_hot) |
| Dynamic range (stretch) | at least 70 dB | amplifier extracted | 72.3 dB | 71.0 dB (ff_hot) |
| Column supply current | at most 120 uA | amplifier extracted | 67.6 uA | tt only |
| Bias start-up | at most 50 us | amplifier extracted | 0.83 us | 1.48 us (ss_cold) |
| Post-reset FD level (project) | at least 1.4 V | amplifier extracted | 1.428 V | 1.409 V (ff_hot, 20 fF row line) |
| Level shifter, ss -20 C, vddl 1.08 V, vdd 3.6 V (project) | at most 10 ns | schematic | | 2.68 ns |

The same run gives C_FD at the top of the swing of 5.05 to 5.87 fF, a noise split at ff_hot of 139 uV frozen on the summing node by the amplifier against 114 uV of column noise in the reset sample, and a drawn column_amp of 26,849 um2 with 708 fF of extracted wiring.

The real-number model and the sequencer's benches and flow were added after that run. Their figures below come from `signoff sim` runs of their benches: the model bench at each corner on the files of commit 0db347a, and the sequencer's testbench and flow on the files of commit 5e15a86.

| Row | Limit | Netlist | tt | Worst corner |
|---|---|---|---|---|
| Model against transistors, charge nonlinearity curves | at most 0.2 % | model; amplifier extracted | 0.011 % | 0.014 % (ff_hot) |
| Sequencer testbench, failed checks | 0 | logic | 0 | no corners |
| Sequencer reset test, unknown outputs | 0 | logic | 0 | no corners |
| Sequencer flow, routing violations | 0 | routed | 0 | slow and fast |
| Sequencer flow, worst setup slack, 5 % derate | at least 0 ns | routed | 38.38 ns | slow and fast |
| Sequencer flow, worst hold slack, 5 % derate | at least 0 ns | routed | 0.195 ns | slow and fast |

Four planted faults are in signoff/saslin.toml and signoff/column_amp.toml: the follower with its bulk on vss (follower NL row), the FD capacitor's bottom plate on the column (model agreement row), a missing top-plate strap in the capacitor array (LVS) and gain code 11 decoded to gain 4 in the sequencer (testbench row). signoff/pending is empty. The datasheet is doc/datasheet.rst.

Each block's shortest bench was also run once, outside CI, at ten crossed corners (`make crossings`); every row was met there (doc/crossings.rst).

![column_amp layout](doc/column_amp_layout.png)

The layout picture is generated by `make layout-plot` from the drawn cell.

## Use

```
make          # netlists, layout and sequencer from source, then the whole chain at typical
make test     # everything from source, tcltest suite, signoff run on every configuration
```

`make layout` draws column_amp into build/layout, `make layout-plot` renders its picture, `make crossings` runs the crossed corners (about 12 minutes on 8 cores), `make flow` takes the sequencer through the stock OpenROAD flow into build/flow, `make model-params` writes the model's typical parameter file, `make sweep` runs 101 charges through the model at every corner and the transistors at tt (about 15 minutes), and `make datasheet` redraws the datasheet's curves.

The project needs `signoff`, the machine's sign-off command, whose last line gives the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with XSPICE and the Icarus co-simulation library, xschem, Magic, Icarus Verilog 13, tclsh with tcltest, OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME`, and the ihp-sg13g2 kit under `$PDK_ROOT`; signoff runs KLayout and netgen for the drawn cell. `.ci/run` checks for these and runs `make test`. `make crossings` needs python3, `make layout-plot` the klayout module of `$PYTHON_EXE`, and `make datasheet` and `make sweep` gnuplot (installed by the target if missing).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | column_amp.spice and saslin_column.spice, the hierarchy above the leaves |
| benches/ | ngspice decks, their Tcl post scripts and the shared measurements (measure.tcl) |
| rtl/ | sequencer.sv |
| tb/ | the sequencer's self-checking testbench, its reset test and run.sh |
| model/ | real-number model (saslin_column.sv), its bench, fits, sweep and typical parameter file |
| flow/ | the sequencer's OpenROAD flow script, configuration, SDC and report reader |
| layout/ | column_amp.tcl (Magic) and plot.py |
| crossings/ | crossed-corner configuration and its runner |
| signoff/ | saslin.limits.toml and column_amp.limits.toml (locked copies), saslin.toml, column_amp.toml, pending |
| tests/ | tcltest suite for the measurements, fits and flow reports, cases/, faults/ |
| doc/ | datasheet, design review record, design failure log, crossings record, model sweep, generated pictures and their generators |
