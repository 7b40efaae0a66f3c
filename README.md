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
| R13 | `bash .ci/run` (`make test`) in a fresh clone of commit 8301a19, with an empty HOME: every configuration at tt, ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), SIGNOFF PASS for all five, every planted fault caught; 14 min 23 s of wall time on 8 cores |
| R14 | `make model-params` on commit 893efb1: the model bench at tt, which wrote model/typical.params |
| R16 | `bash .ci/run` in a fresh clone of commit a3de60d, with an empty HOME: every configuration at the four corners, SIGNOFF OPEN for saslin (its settling row on signoff/pending) and SIGNOFF PASS for the other four, every planted fault caught; 19 min 49 s of wall time on 8 cores |

The pixel, the column source and the column amplifier are simulated from their extracted layouts (capacitance only) in every bench that holds them. The amplifier's extraction is the project's own: Magic's flat extraction with the fingers of each device merged into one device with m, every net keeping the junctions and the wiring that Magic extracted (layout/column_amp_pex.tcl, layout/fingers.tcl). The bias tree, the level shifters, the row drivers and the NMOS twin are simulated from their schematic netlists with estimated wire loads. signoff's own table marks a row "on the schematic" whenever a bench holds any block without a layout, so it marks every circuit row that way. The noise figures are .noise estimates of two frozen configurations, because ngspice has no periodic noise analysis.

The rows of the specification, at gain 1 in LCG unless a row says otherwise:

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Chain gain error, worst of six rows | at most 5 % | 1.187 % | 1.236 % (ff_hot) | R13 |
| Charge nonlinearity | at most 1.5 % (stretch 0.7 %) | 0.0343 % | 0.0381 % (ss_hot) | R13 |
| Follower NL over NMOS twin | at most 0.5 | 0.0216 | tt only | R13 |
| Gain-4 error, mean -3 sigma of 30 samples | within 1 % (0.8 % target) | -0.543 % | -0.566 % (ff_hot) | R13 |
| Settling to 0.1 % at gain 4, col driven by the pixel's follower and the column source with 2 pF, as in saslin_column | at most 500 ns | 1031.6 ns, fails | 1182.5 ns (ss_hot), fails at every corner | R16 |
| OTA phase margin, gain 1 | at least 60 deg | 85.5 deg | 85.2 deg (ss_cold) | R13 |
| Noise at FD, gain 4 (estimate) | at most 400 uV | 212.3 uV | 240.3 uV (ff_hot) | R13 |
| Dynamic range (stretch) | at least 70 dB | 71.52 dB | 70.45 dB (ff_hot) | R13 |
| Column supply current | at most 120 uA (102 uA target) | 91.2 uA | tt only | R13 |
| Bias start-up | at most 50 us | 0.83 us | 1.33 us (ss_cold) | R13 |
| Model against transistors, nonlinearity curves | at most 0.2 % | 0.0073 % | 0.0116 % (ff_hot) | R13 |
| Sequencer testbench, failed checks | 0 | 0 | no corners | R13 |
| Sequencer flow: routing violations; setup / hold slack, 5 % derate | 0; at least 0 ns | 0; 38.40 / 0.193 ns | slow and fast | R13 |
| Settling at gain 4, column_amp alone, col stepped through 20 kOhm into 2 pF | at most 500 ns (400 ns target) | 382.5 ns | 396.2 ns (ss_hot) | R16 |
| Charge nonlinearity, pixel alone | at most 1.5 % | | 0.0377 % (ff_hot) | R13 |
| Charge nonlinearity, column source alone | at most 1.5 % | | 0.0378 % (ff_hot) | R13 |

The project's own rows:

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Charge nonlinearity, 20 fF and 2 pF row lines | at most 1.5 % | 0.0357 % | 0.0403 % (ss_hot, 2 pF) | R13 |
| Phase margin, reset phase | at least 60 deg | 63.9 deg | 63.8 deg (ss_cold) | R13 |
| Post-reset FD level, both row loads | at least 1.42 V | 1.4765 V | 1.4761 V (ff_hot) | R13 |
| Row line above vdd, 20 fF and 2 pF | at most 0.1 V | | 4.9 mV (ss_hot, 20 fF) | R13 |
| Level shifter, ss -20 C, vddl 1.08 V, vdd 3.6 V | at most 10 ns | | 2.68 ns | R13 |
| HCG C_FD at its post-reset level | at most 1.8 fF | 1.070 fF | 1.079 fF (ss_hot) | R13 |
| LCG C_FD at its post-reset level | at least 4.5 fF | 7.89 fF | 7.49 fF (ff_hot) | R13 |
| HCG charge nonlinearity, 0.6 V swing, 20 fF and 2 pF row lines | at most 0.2 % | 0.0871 % | 0.1247 % (ss_cold, 20 fF) | R13 |
| HCG charge nonlinearity without the correction junction | stretch 0.2 %, missed | 0.274 % | 0.335 % (ss_cold) | R13 |
| HCG post-reset FD level, 20 fF and 2 pF row lines | at least 1.3 V | 1.4202 V | 1.4164 V (ss_cold) | R13 |
| HCG chain rows, gain error at the end of the HCG Amplify step | at most 1.5 % | 1.153 % | 1.236 % (ff_hot) | R13 |
| HCG noise at FD, gain 4 (estimate) | at most 3.0 e (aim 2.0) | 1.88 e | 2.53 e (ss_hot) | R13 |
| 10 mV vdd step between the samples, LCG | at most 1 e | 0.30 e | 0.46 e (ss_hot) | R13 |
| 10 mV vdd step between the samples, HCG | at most 1 e | 0.089 e | 0.143 e (ss_hot) | R13 |
| Model against transistors in HCG | at most 0.05 % | 0.0139 % | 0.0186 % (ss_cold) | R13 |
| Model full scale against the transistors', LCG | at most 0.5 % | 0.104 % | 0.105 % (ff_hot) | R13 |
| Model full scale against the transistors', HCG | at most 0.5 % | 0.042 % | 0.042 % (tt) | R13 |
| Samples the model reports as early, each mode | 0 | 0 | 0 at every corner | R13 |
| Pixel: FD to rst, FD to dcg wiring | at most 0.02 fF each | 0, 0.0073 fF | extraction | R13 |
| Pixel: FD to sel wiring | at most 0.008 fF | 0 fF (fdx to sel 0.0038 fF) | extraction | R13 |
| Tile: crosstalk between its columns, of full scale | at most 0.1 % | 0.0284 % | 0.0306 % (ff_hot) | R13 |

An HCG row's Amplify step is 46 clocks instead of LCG's 30, because the column settles more slowly in HCG, so an LCG row takes 8 us and an HCG row 8.8 us. Magic's extraction reports no coupling below its threshold, which the table gives as 0. The supply-step bench also steps vrst and vdcg by 10 mV between the samples, at every corner: vrst gives at most 7.36 electrons in LCG and 1.15 in HCG, vdcg at most 48.1 and 23.6 (R13). vdcg is a reference level and must be quiet (datasheet, section 7.3).

The drawn cells are given in the table below (R13).

| Cell | Size | Extracted wiring | Note |
|---|---|---|---|
| column_amp | 92.2 x 309.4 um | 865 fF | reset switch in a well of its own on vdcg |
| pixel | 5.80 x 11.80 um | 10.7 fF | FD wiring 0.728 fF (plan 0.5 fF, missed), of it 0.159 fF to col; fdx wiring 2.386 fF |
| column_source | 5.80 x 20.60 um | 16.4 fF | at the pixel's pitch, col, vrst and vss on the pixel's tracks |
| pixel_tile | 11.60 x 44.20 um | 76.8 fF | 2 by 2 pixels over their two column sources, placed as instances |

Eight planted faults are caught in R13 and in R16. In signoff/saslin.toml: the follower's well tapped to vss in the drawn pixel (follower NL row), the FD capacitor's vss plate on the column (the cfd bench's LCG C_FD row), the tx_driver ramp gate held on vss (row line peak), the dcg driver supplied from vdd instead of vdcg (the LCG supply-step row), gain code 11 decoded to gain 4 and every sequencer step half as long (sequencer testbench); in signoff/column_amp.toml a missing top-plate strap in the capacitor array, and in signoff/pixel.toml the follower's well tap on vss (both LVS). signoff/pending holds the settling row, which the column driven by its own pixel misses at every corner, because col settles slowly through the follower at 2 uA, and in three recorded attempts a follower wide enough for 500 ns broke the HCG C_FD row (design failure log, section 10). It also holds the pixel's FD wiring budget, which three recorded attempts on each of two drawings did not reach (design failure log, 4.8, 8.4 and 8.5), the HCG noise aim and the uncorrected stretch row, and the blocks not drawn or built yet.

![column_amp layout](doc/column_amp_layout.png)

![pixel layout](doc/pixel_layout.png) ![column source layout](doc/column_source_layout.png) ![pixel tile layout](doc/pixel_tile_layout.png)

The layout pictures are generated by `make layout-plot` from the drawn cells.

## Use

```
make          # netlists, layout and sequencer from source, then the whole chain at typical
make test     # everything from source, tcltest suite, signoff run on every configuration
```

`make layout` draws column_amp, the pixel, the column source and the tile into build/layout and writes the amplifier's merged extraction, `make layout-plot` renders their pictures, `make crossings` runs signoff on the crossed-corner configuration and writes its table to doc/crossings_table.md (about 8 minutes on 8 cores), `make flow` takes the sequencer through the stock OpenROAD flow into build/flow, `make model-params` writes the model's typical parameter file, `make sweep` runs 101 charges through the model at every corner and the transistors at tt (about 15 minutes), and `make datasheet` redraws the datasheet's curves.

The project needs `signoff`, the machine's sign-off command, whose last line gives the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with XSPICE and the Icarus co-simulation library, xschem, Magic, Icarus Verilog 13, tclsh with tcltest, OpenROAD-flow-scripts with Yosys and OpenROAD under `$FLOW_HOME`, and the ihp-sg13g2 kit under `$PDK_ROOT`; signoff runs KLayout and netgen for the drawn cells. `.ci/run` checks for these and runs `make test`. `make layout-plot` needs the klayout module of `$PYTHON_EXE`, and `make datasheet` and `make sweep` gnuplot (installed by the target if missing).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, the tile's schematic, xschemrc |
| spice/ | column_amp.spice and saslin_column.spice, the hierarchy above the leaves |
| benches/ | ngspice decks, their Tcl post scripts, the shared measurements (measure.tcl) and the column's cells and benches (column.toml) |
| rtl/ | sequencer.sv and row_timing.svh, the step lengths of a row, which the decks, the chain's post script and the model's bench read through benches/row_timing.tcl |
| tb/ | the sequencer's self-checking testbench, its reset test and run.sh |
| model/ | real-number model (saslin_column.sv), its bench, fits, sweep and typical parameter file |
| flow/ | the sequencer's OpenROAD flow script, configuration, SDC and report reader |
| layout/ | draw.tcl (shared drawing helpers), column_amp.tcl, pixel.tcl, column_source.tcl and pixel_tile.tcl (Magic), column_amp_pex.tcl and fingers.tcl (the amplifier's extraction with merged fingers), and plot.py |
| crossings/ | crossed-corner configuration, run by signoff outside CI |
| signoff/ | the locked limits files, saslin.toml, column_amp.toml, pixel.toml, column_source.toml, pixel_tile.toml, pending |
| tests/ | tcltest suite for the measurements, post scripts, model, fits and flow reports, cases/, faults/ |
| doc/ | datasheet, design review record, design failure log, crossings record, model sweep, generated pictures and their generators |
