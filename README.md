# saslin

saslin is a linear pixel column readout for quantitative imaging on IHP SG13G2. One 4T pixel reads its floating diffusion (FD) through a PMOS source follower that sits in its own n-well with the bulk on its source, so the follower has no body effect and its gain does not move with the signal level. The pixel has two conversion gain modes, chosen row by row: in the low conversion gain mode (LCG, the default) a DCG switch joins a cap_cmim to FD, and in the high conversion gain mode (HCG) FD stands alone at about 1.07 fF, for a read noise near 2 electrons. A p+ junction on FD in an n-well on a quiet level (vdcg) corrects FD's capacitance in the charge domain, so that HCG stays linear. The follower drives a column line loaded by a cascoded PMOS current source. A folded-cascode OTA with cap_cmim units performs correlated double sampling with gains of 1, 2 and 4, and a SystemVerilog sequencer on the 1.2 V supply times each row through level shifters. The tx, rst and dcg row lines fall through ramp drivers, so that TX does not pump charge back into the photodiode and RST and DG leave little charge on FD. Every device is a sg13_hv transistor at 3.3 V, apart from the 1.2 V input stage of the level shifters. The pixel, the column source at the pixel's pitch, a 2 by 2 tile of both, and the column amplifier are drawn.

```
 pd --TX--+-- FD --+-- SF pmos (well = col) -- col --+-- Cin --+-- OTA -- out (1 pF)
          |        |    | drain            (2 pF)    |         |  Cf -+    |
         DG       DCOR  RS -- vss           column source   reset switch (well = vdcg)
          |   (p+ in n-well on vdcg)     (cascoded pmos, 2 uA)
         fdx --- cap_cmim to vss
          |
         RST -- vrst
 bias_tree (iref 5 uA) -- vbp vbpc vbn vbnc -- column source, OTA, row drivers
 sequencer (vddl) -- level shifters (vddl to vdd) -- rst tx sel dcg amp_rst en_g2 en_g4
        tx, rst -- tx_driver from vdd (ramped fall) -- TX and RST gates
        dcg     -- tx_driver from vdcg (ramped fall) -- DG gate
```

## Results

The figures come from the runs below, named the same way in the datasheet (section 5.1), which gives every figure with its minimum, typical and maximum.

| Run | What was run |
|---|---|
| R4 | `signoff run signoff/saslin.toml` on commit a3af581 at tt, ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C): every row met at every corner, five of six planted faults caught; the sixth fault's patch no longer applied to the redrawn pixel, so the verdict was SIGNOFF FAIL. The patch was mended in commit 340d694. |
| R5 | `signoff run` of signoff/column_amp.toml, column_source.toml, pixel.toml and pixel_tile.toml on commit a3af581: every row met; pixel.toml's fault patch no longer applied |
| R6 | the same four configurations by `make test` on commit 340d694, with edits in doc/ only: SIGNOFF PASS for each |
| R11 | `signoff sim signoff/saslin.toml supply_step --corner tt` with a 10 mV step on vrst or vdcg in each mode, on commit 340d694 |

The pixel, the column source and the column amplifier are simulated from their extracted layouts (capacitance only) in every bench that holds them. The bias tree, the level shifters, the row drivers and the NMOS twin are simulated from their schematic netlists with estimated wire loads. signoff's own table marks a row "on the schematic" whenever a bench holds any block without a layout, so it marks every circuit row that way. The noise figures are .noise estimates of two frozen configurations, because ngspice has no periodic noise analysis.

The rows of the specification, at gain 1 in LCG unless a row says otherwise:

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Chain gain error, worst of six rows | at most 5 % | 2.511 % | 3.227 % (ff_hot) | R4 |
| Charge nonlinearity | at most 1.5 % (stretch 0.7 %) | 0.0348 % | 0.0385 % (ss_hot) | R4 |
| Follower NL over NMOS twin | at most 0.5 | 0.0216 | tt only | R4 |
| Gain-4 error, mean -3 sigma of 30 samples | within 1 % (0.8 % target) | -0.577 % | -0.601 % (ff_hot) | R4 |
| Settling to 0.1 % at gain 4 | at most 500 ns (400 ns target) | 382.5 ns | 396.1 ns (ss_hot) | R4 |
| OTA phase margin, gain 1 | at least 60 deg | 85.5 deg | 85.2 deg (ss_cold) | R4 |
| Noise at FD, gain 4 (estimate) | at most 400 uV | 212.3 uV | 240.3 uV (ff_hot) | R4 |
| Dynamic range (stretch) | at least 70 dB | 71.52 dB | 70.45 dB (ff_hot) | R4 |
| Column supply current | at most 120 uA (102 uA target) | 91.2 uA | tt only | R4 |
| Bias start-up | at most 50 us | 0.84 us | 1.33 us (ss_cold) | R4 |
| Model against transistors, nonlinearity curves | at most 0.2 % | 0.0033 % | 0.0037 % (ss_hot) | R4 |
| Sequencer testbench, failed checks | 0 | 0 | no corners | R4 |
| Sequencer flow: routing violations; setup / hold slack, 5 % derate | 0; at least 0 ns | 0; 38.41 / 0.173 ns | slow and fast | R4 |
| Settling, column_amp alone | at most 500 ns | 382.5 ns | 396.1 ns (ss_hot) | R6 |
| Charge nonlinearity, pixel alone | at most 1.5 % | | 0.0376 % (ff_hot) | R6 |
| Charge nonlinearity, column source alone | at most 1.5 % | | 0.0382 % (ss_hot) | R6 |

The project's own rows:

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Charge nonlinearity, 20 fF and 2 pF row lines | at most 1.5 % | 0.0353 % | 0.0401 % (ss_hot, 2 pF) | R4 |
| Phase margin, reset phase | at least 60 deg | 63.9 deg | 63.8 deg (ss_cold) | R4 |
| Post-reset FD level, both row loads | at least 1.42 V | 1.4765 V | 1.4761 V (ff_hot) | R4 |
| Row line above vdd, 20 fF and 2 pF | at most 0.1 V | 3.3 mV | 4.9 mV (ss_hot, 20 fF) | R4 |
| Level shifter, ss -20 C, vddl 1.08 V, vdd 3.6 V | at most 10 ns | | 2.68 ns | R4 |
| HCG C_FD at its post-reset level | at most 1.8 fF | 1.070 fF | 1.079 fF (ss_hot) | R4 |
| LCG C_FD at its post-reset level | at least 4.5 fF | 7.89 fF | 7.49 fF (ff_hot) | R4 |
| HCG charge nonlinearity, 0.6 V swing | at most 0.2 % | 0.091 % | 0.117 % (ss_cold) | R4 |
| HCG charge nonlinearity without the correction junction | stretch 0.2 %, missed | 0.257 % | 0.332 % (ss_cold) | R4 |
| HCG post-reset FD level, 20 fF and 2 pF row lines | at least 1.3 V | 1.4202 V | 1.4164 V (ss_cold) | R4 |
| HCG noise at FD, gain 4 (estimate) | at most 3.0 e (aim 2.0) | 1.88 e | 2.53 e (ss_hot) | R4 |
| 10 mV vdd step between the samples, LCG | at most 1 e | 0.30 e | 0.46 e (ss_hot) | R4 |
| 10 mV vdd step between the samples, HCG | at most 1 e | 0.075 e | 0.129 e (ss_hot) | R4 |
| Model against transistors in HCG | at most 0.2 % | 0.101 % | 0.132 % (ss_cold) | R4 |
| Pixel: FD to rst, FD to dcg wiring | at most 0.02 fF each | 0, 0.0073 fF | extraction | R6 |
| Pixel: FD to sel wiring | at most 0.008 fF | 0 fF (fdx to sel 0.0038 fF) | extraction | R6 |
| Tile: crosstalk between its columns, of full scale | at most 0.1 % | 0.0284 % | 0.0306 % (ff_hot) | R6 |

Magic's extraction reports no coupling below its threshold, which the table gives as 0. A 10 mV step on vdcg between the samples gives 47.2 electrons in LCG and 23.6 in HCG at tt, and on vrst 7.35 and 1.15 (R11): vdcg is a reference level and must be quiet (datasheet, section 7.3).

The drawn cells are given in the table below (R6).

| Cell | Size | Extracted wiring | Note |
|---|---|---|---|
| column_amp | 92.2 x 309.4 um | 865 fF | reset switch in a well of its own on vdcg |
| pixel | 5.80 x 11.80 um | 10.7 fF | FD wiring 0.728 fF (plan 0.5 fF, missed), of it 0.159 fF to col; fdx wiring 2.386 fF |
| column_source | 5.80 x 20.60 um | 16.4 fF | at the pixel's pitch, col, vrst and vss on the pixel's tracks |
| pixel_tile | 11.60 x 44.20 um | 76.8 fF | 2 by 2 pixels over their two column sources, placed as instances |

Eight planted faults are caught. In signoff/saslin.toml: the follower's well tapped to vss in the drawn pixel (follower NL row), the FD capacitor's vss plate on the column (the cfd bench's LCG C_FD row), the tx_driver ramp gate held on vss (row line peak), the dcg driver supplied from vdd instead of vdcg (the LCG supply-step row), gain code 11 decoded to gain 4 and every sequencer step half as long (sequencer testbench); in signoff/column_amp.toml a missing top-plate strap in the capacitor array, and in signoff/pixel.toml the follower's well tap on vss (both LVS). R4 caught five of its six; the sixth was mended after it and runs in every `make test`. signoff/pending holds one row, the pixel's FD wiring budget, which three recorded attempts on each of two drawings did not reach (design failure log, 4.8, 8.4 and 8.5).

![column_amp layout](doc/column_amp_layout.png)

![pixel layout](doc/pixel_layout.png) ![column source layout](doc/column_source_layout.png) ![pixel tile layout](doc/pixel_tile_layout.png)

The layout pictures are generated by `make layout-plot` from the drawn cells.

## Use

```
make          # netlists, layout and sequencer from source, then the whole chain at typical
make test     # everything from source, tcltest suite, signoff run on every configuration
```

`make layout` draws column_amp, the pixel, the column source and the tile into build/layout, `make layout-plot` renders their pictures, `make crossings` runs signoff on the crossed-corner configuration and writes its table to doc/crossings_table.md (about 8 minutes on 8 cores), `make flow` takes the sequencer through the stock OpenROAD flow into build/flow, `make model-params` writes the model's typical parameter file, `make sweep` runs 101 charges through the model at every corner and the transistors at tt (about 15 minutes), and `make datasheet` redraws the datasheet's curves.

The project needs `signoff`, the machine's sign-off command, whose last line gives the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with XSPICE and the Icarus co-simulation library, xschem, Magic, Icarus Verilog 13, tclsh with tcltest, OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME`, and the ihp-sg13g2 kit under `$PDK_ROOT`; signoff runs KLayout and netgen for the drawn cells. `.ci/run` checks for these and runs `make test`. `make layout-plot` needs the klayout module of `$PYTHON_EXE`, and `make datasheet` and `make sweep` gnuplot (installed by the target if missing).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, the tile's schematic, xschemrc |
| spice/ | column_amp.spice and saslin_column.spice, the hierarchy above the leaves |
| benches/ | ngspice decks, their Tcl post scripts, the shared measurements (measure.tcl) and the column's cells and benches (column.toml) |
| rtl/ | sequencer.sv |
| tb/ | the sequencer's self-checking testbench, its reset test and run.sh |
| model/ | real-number model (saslin_column.sv), its bench, fits, sweep and typical parameter file |
| flow/ | the sequencer's OpenROAD flow script, configuration, SDC and report reader |
| layout/ | draw.tcl (shared drawing helpers), column_amp.tcl, pixel.tcl, column_source.tcl and pixel_tile.tcl (Magic), and plot.py |
| crossings/ | crossed-corner configuration, run by signoff outside CI |
| signoff/ | the locked limits files, saslin.toml, column_amp.toml, pixel.toml, column_source.toml, pixel_tile.toml, pending |
| tests/ | tcltest suite for the measurements, post scripts, model, fits and flow reports, cases/, faults/ |
| doc/ | datasheet, design review record, design failure log, crossings record, model sweep, generated pictures and their generators |
