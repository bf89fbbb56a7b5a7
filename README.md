# Fatrix

Fatrix is a zero-IF receive front end for the 2.17 to 2.20 GHz DVB-SH satellite band on IHP SG13G2 at 1.2 V, for an automotive infotainment tuner chip. A resistive shunt-feedback cascode LNA drives I and Q double-balanced Gilbert mixers, whose gm pairs are driven single-ended from the LNA tank. A constant-gm bias generator with start-up feeds every block. Each channel has a 5-bit current-steering trim DAC at the mixer load and a preamp-latch comparator, and the SystemVerilog state machine calib_fsm trims the baseband DC offset after reset and on every start pulse.

```
             package           +--------------- fatrix ----------------+
 50 ohm  ---[L bond]--+-- rf_in| LNA --+-- out/fb   mixer I --> bb_ip/n |--> channel
 source      pad, ESD |        |       |            ^  ^   trim DAC I    |    filter load
                      |        |  tank L (Q 10)     |  lo_ip/n  comp I --|--> cmp_i
                      |        |       +----------> mixer Q --> bb_qp/n |--> channel
                      |        |                       ^   trim DAC Q    |    filter load
                      |        |                    lo_qp/n  comp Q -----|--> cmp_q
                      |        | bias (constant gm, start-up) -> all     |
                      |        +--------------------------^--------------+
                      |             code_i, code_q, search | cmp_i, cmp_q
                      |             calib_fsm (SystemVerilog) <-- clk 10 MHz, rst_n, start
```

## 1 Results

The datasheet (doc/datasheet.rst) gives the functions, the trim procedure and the electrical characteristics over the corners, with curves. The table below gives each row of the specification with the run that made its figure. Corners are tt, ss_cold, ss_hot and ff_cold, with lbond 1.8, 2.3 and 2.8 nH where the row asks. The receiver's configuration (signoff/fatrix.toml) simulates the drawn LNA from its extraction with resistance and capacitance, fingers merged (section 2), and the mixer, bias, trim DAC and comparator from their schematics. The mixer's own configuration (signoff/mixer.toml) simulates its row on the extracted mixer with the other blocks from their schematics. The tank inductor is a lumped L with series R at Q = 10, and the logic is calib_fsm under Verilator in d_cosim. "signoff sim" in the last column means `signoff sim CONFIG BENCH --corner tt,ss_cold,ss_hot,ff_cold` on the committed design, without mismatch unless stated.

| Row | Limit | tt | Worst over corners | Source, run |
|---|---|---|---|---|
| Conversion gain, extracted mixer | 16 to 22 dB | 19.06 dB | 17.37 dB (ss_hot) to 19.61 dB (ff_cold) | extracted mixer, chain_gain, CI run of 50cca0c (signoff/mixer.toml) |
| Conversion gain, I and Q | 16 to 22 dB | 21.31, 21.31 dB | 19.73 dB (ss_hot) to 21.94 dB (ff_cold) | extracted LNA, receive at four corners, CI run of 50cca0c |
| LNA noise figure | at most 3.5 dB | 2.52 dB (1.8 nH) | 3.05 dB (ss_hot, 1.8 nH) | extracted LNA, lna_noise, signoff sim |
| S11 with package | at most -10 dB | -15.1 dB (1.8 nH) | -12.1 dB (ss_cold, 1.8 nH) | extracted LNA, input_match, signoff sim (signoff/lna.toml on signoff's own netlist) |
| Supply power | at most 23 mW | 17.21 mW | (tt only) | receive, CI run of 50cca0c |
| LNA stability margin | at least 45 deg | 55.4 deg (2.8 nH) | 54.9 deg (ff_cold, 2.8 nH) | extracted LNA, lna_loop, signoff sim |
| Bias start-up | at most 5 us | 1.14 us (1 us ramp) | 2.2 us (ff_cold, 100 us ramp) | startup, signoff sim |
| Residual offset after trim | at most 8 mV | 1.87 mV without mismatch | 2.41 mV (ff_cold sample 1 of five a corner, CI run of ce9d8bb) | extracted LNA, calib, signoff sim and the CI run; 2.91 mV at most over 30 mismatch samples at ss_hot (make spread, Fatrix recorded runs, section 5) |
| Calibration cycles | at most 8 | 7 | 7 in every run | calib, as above |
| Chain IIP3 (model) | at least -12 dBm | -8.79 dBm | -9.16 dBm (ss_hot); -7.49 dBm at ss_cold; no LNA fit at ff_cold | model, CI run of 50cca0c (schematic mixer, extracted LNA); open at ff_cold (signoff/pending) |
| Model agreement | at most 1 dB | 0.15 dB | 0.15 dB (tt); not measured at ff_cold | model, CI run of 50cca0c |
| Logic bench (calib_fsm around the model) | 0 failures | 0 | (no corner) | logic_sim, 59 runs of 58 cases in Icarus, signoff sim |
| Outputs unknown after reset | 0 | 0 | (no corner) | logic_sim, Icarus, signoff sim |
| Routing violations | 0 | 0 | (no corner) | logic_flow, stock OpenROAD flow on sg13g2_stdcell, signoff sim |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 8.876 and 0.086 ns | (worst of both corners) | logic_flow, signoff sim |
| Chain noise figure (stretch) | at most 6 dB | 23.1 dB | 24.1 dB (ss_hot) | chain_noise estimate from block runs, CI run of 50cca0c; not met (signoff/pending) |
| LNA mute attenuation (review case) | at least 30 dB | 38.4 dB | 35.7 dB (ff_cold) | extracted LNA, lna_mute, signoff sim |
| Trim step (review case) | 3.6 to 4.4 mV | 3.70 mV | (tt only; 2.87 to 4.05 mV over the corners) | dac_transfer, signoff sim |
| Smallest and largest step over the mean, with mismatch | 0.8 to 1.2 | 0.90 and 1.18 | (tt, five samples) | dac_transfer, CI run of 9ed10ad |
| Span cases, +50 and -50 mV (review case) | within 8 mV in 7 cycles | 0.72 and 0.73 mV in 7 cycles | 1.59 mV in 7 cycles at ss_hot, from +48.9 mV | calib_span_high, calib_span_low, CI run of ce9d8bb |
| Mixer pair margin above saturation | at least 0.05 V | 0.17 V | 0.071 V (ss_hot) | mixer_bias, signoff sim |
| Mixer switch current a side | at least 170 uA | 544 uA | 348 uA (ss_cold) | mixer_bias, signoff sim |
| Mixer common-mode loop margin | at least 45 deg | 53.8 deg | 51.4 deg (ff_cold) | mixer_cm_loop, signoff sim |

The receiver's benches read the mixer from its schematic, which holds no estimate of the about 160 fF of wiring and device coupling on each switching node of the drawn mixer, so they read 3 to 3.6 dB more conversion gain than the extracted mixer (Fatrix design failures, section 5). With both cells extracted, the whole-receiver benches ran more than three times as long, which the CI run cannot afford (signoff/pending, mixer_in_receiver_benches).

The chain's linearity row stays open at one corner, for want of a fit there. Half the mixer's bleed now feeds its outputs, so the switches carry more of the pair's current (Fatrix recorded runs, section 12). The mixer's fit reads +2.71 to +4.16 dBm at its rf pin, 2.0 to 2.9 dB over the earlier mixer and still short of its +5 dBm budget. The model bench reads a chain IIP3 of -8.79 dBm at tt, -7.49 dBm at ss_cold and -9.16 dBm at ss_hot, against -12 dBm, and the model agrees with the transistor chain within 0.15 dB (section 10). At ff_cold it stops at the LNA's fit. The mixer's input now loads the tank so linearly that the tank's products lie within 20 dB of the run's floor at every level where they still grow 3 dB per dB. The chain's two-tone run on transistors meets the IIP3 definition at -9.27 dBm at ff_cold (section 8), and from the mixer's fit there and the LNA's gain the chain estimate is about -9.4 dBm. The earlier mixer read -12.42 dBm at ff_cold. At one crossing (ss_bcs_hot_low) the pair keeps only 0.033 V above saturation, against 0.05 V (section 9).

The extracted mixer keeps 1.37 dB above the lower gain limit at ss_hot, but the receiver's benches, on the mixer's schematic, read 21.94 dB at ff_cold, 0.06 dB under the upper limit. These, and every other open item, are listed in signoff/pending with their reasons.

The CI run (`bash .ci/run`) builds both cells, runs the measurement tests, then `signoff run` on the three configurations side by side. The CI run of this design on a clean clone (commit 50cca0c, `bash .ci/run`, 8 cores, beside four chain two-tone runs) passed in 118 minutes (7106 s), `310 passed, 0 failed`: SIGNOFF PASS for the LNA and the mixer, and SIGNOFF OPEN for the receiver, whose failing rows, chain_iip3 and model_agreement at ff_cold, are in signoff/pending. The extracted mixer read 17.37 to 19.61 dB. The CPU time of each bench's run is listed below, from the runs named in the table above, each on one core of a machine with 5 to 9 runs on 8 cores.

| Bench | Runs in CI | CPU time a run |
|---|---|---|
| receive | 4 | 13.8 min at tt |
| calib | 20 (five mismatch samples a corner) | 8.2 min at tt, 8.9 min at ss_hot |
| calib_tone, calib_span_high, calib_span_low | 1, 2, 2 | about 9 min each |
| chain_gain (receiver, mixer's schematic) | 4 | 4.3 min at tt |
| chain_gain (mixer's configuration, extracted mixer) | 4 | about 46 min (CI run of 9ed10ad, with up to 13 runs on 8 cores) |
| model | 4 | 40.5 min at tt (mixer run 12.1, LNA run 13.9, chain run 13.6), make model beside up to seven other runs on 8 cores |
| chain_noise | 4 | 1.2 to 1.3 min |
| dac_transfer | 4, and 5 mismatch samples | 0.6 min |
| startup | 4 | about 1 min |
| input_match, lna_noise, lna_loop, lna_mute, mixer_bias, mixer_cm_loop | 12 or 4 each | a few seconds each |
| logic_sim | 1 | 0.3 min |
| logic_flow | 1 | 1.1 min (two threads for the flow) |

## 2 Layout

The drawn core is the LNA without its tank inductor, and one mixer cell that both channels use. Each is drawn by a short Magic Tcl script (layout/lna.tcl, layout/mixer.tcl) that places the kit's devices and draws every wire, and the GDS is built from the script (`make core` builds both and runs their sign-off configurations). The plots below are drawn from the GDS by layout/plot.py (`make plot`).

| Cell | Size | Drawn as | Checks (CI run) |
|---|---|---|---|
| lna | 239.5 x 252.6 um | Input device and cascode as rows of 80 RF fingers of 5 x 0.13 um, sources on both sides of every drain, gate plates fed straight from the input capacitor. Tank MOS capacitor of 400 two-finger RF units under a TopMetal2 plate, supply port on the tank MIM | DRC 0 errors, LVS match, RF model kept on all 1000 RF fingers |
| mixer | 170.3 x 133.8 um | Switching quad with the p side's switches mirrored in the left half (1 2 2 1) and the n side's in the right (3 4 4 3), gm pair interdigitated with an RF dummy at each end, tails interleaved, bleed cells in the order feed, bleed, bleed, feed for each side, loads interleaved p n n p; the switching nodes have no spines, and R_S lies under the pair's buses at its centre (11 and 10 ohm of wiring to the pair's sources); about 160 fF of wiring and device coupling on each switching node and 110 to 116 fF on the outputs | DRC 0 errors, LVS match, the broken-wire fault caught by LVS |

![LNA layout](doc/lna_layout.png)
![Mixer layout](doc/mixer_layout.png)

Magic extracts every finger of a multi-finger device as a device of its own, and signoff's extraction gives the project no way to set Magic's extresist tolerance. On those netlists the receiver's benches did not end within their time-outs. The benches therefore simulate the extraction with the fingers of each row merged (`make merged`, layout/merge_fingers.py). The wiring resistance and capacitance between the rows and the ports is kept. The mixer's fingers each have a gate node of their own in the poly, so they are merged across their gates too. On the LNA at tt the merge moves S11 by at most 0.04 dB and the noise figure by 0.003 dB against signoff's own netlist. The receiver's configuration simulates the extracted LNA in every bench, and the mixer from its schematic, because with both cells extracted the whole-receiver benches ran more than three times as long as on the schematic. The mixer's row (conversion gain) runs on the extracted mixer in signoff/mixer.toml.

The gm pair is simulated on the kit's RF model (rfmode=1) and the switching quad on the quasi-static model, because the quad's RF model made a mixer transient 27 times slower and moved the conversion gain by 0.13 dB at tt.

## 3 Set-up

The project needs the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Tcl 8.6 and the sign-off command `signoff`. gnuplot draws the datasheet's curves. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list signoff/pending.

Two commands do all set-up on a fresh machine:

```
make typ      # builds the logic library, then the whole receiver at typical
bash .ci/run  # installs what it uses, then make test
```

`make test` builds everything from source (the logic library, both GDS files and the merged extractions), runs the measurement tests, runs `signoff run` on each configuration in signoff/ (the receiver, the LNA and the mixer), prints signoff/pending and ends with a line `N passed, N failed`. The other targets are listed below. The long runs are recorded in Fatrix recorded runs.

| Target | What it does |
|---|---|
| `make core` | Builds the GDS of the LNA and the mixer from their Magic scripts and runs their sign-off configurations |
| `make merged` | Extracts both cells and merges their fingers, for the benches |
| `make plot` | Draws doc/lna_layout.png and doc/mixer_layout.png from the GDS |
| `make calib SEED=7` | The calibration at every corner for mismatch draw 7, five samples a corner |
| `make iip3` | The mixer's two-tone sweep at the four corners |
| `make lna_iip3` | The LNA's two-tone runs at the four corners |
| `make chain-iip3` | The whole chain's two-tone run at ss_cold and ff_cold |
| `make diagnosis` | The mixer's IM3 in the gm pair's current against the output, at ss_cold |
| `make crossings` | Each block's short bench at the crossings of process, passives, supply and temperature |
| `make spread` | The calibration with 30 mismatch samples at ss_hot |
| `make drift` | A trim at ss_cold with its codes held at ss_hot |
| `make ramp` | The whole receiver from a supply ramp |
| `make model` | The model bench at the four corners: block fits, the model in Icarus, the transistor chain at -40 and -20 dBm |
| `make logic` | calib_fsm in Icarus around the model (logic bench and reset test), then through Yosys and the stock OpenROAD flow in build/flow with its timing at the slow and fast corners with a 5% derate |
| `make datasheet` | The runs behind the datasheet's curves, then the curves (gnuplot) |

## 4 Pins

The pins of the top cell fatrix are listed below. Buses are single pins in SPICE (code_i4 to code_i0).

| Pin | Direction | Function |
|---|---|---|
| rf_in | in | RF input, from the pad |
| lo_ip, lo_in, lo_qp, lo_qn | in | Quadrature LO, rail to rail |
| bb_ip, bb_in, bb_qp, bb_qn | out | Baseband outputs to the channel filter |
| clk | in | 10 MHz calibration clock, the comparators decide on its falling edge |
| code_i[4:0], code_q[4:0] | in | Trim codes, offset binary, 10000 at mid-scale. A higher code raises bb_p - bb_n by 2 I_u R_L a step, with I_u about 1.47 uA at tt and R_L the mixer load |
| search | in | High during the search. Lowers bb_p - bb_n by half a step and mutes the LNA |
| cmp_i, cmp_q | out | Comparator decisions, high when bb_p is above bb_n |
| vdd, vss | supply | 1.14 to 1.26 V |

## 5 Trim procedure

The tuner holds rst_n low for at least 7 us after vdd has reached 1.14 V, with the LO running: 5 us for the bias to start (the bias start-up row) and 2 us for the gate bias of the LNA (10 kohm with about 16 pF, tau 0.16 us) and of the mixers (20 kohm with 3 pF, tau 60 ns) to settle. calib_fsm then sets both codes to 10000 and raises search on the first rising clock edge. On each later rising edge it clears the trial bit when the comparator output is high and sets the next lower bit. On the seventh rising edge search falls with the final codes in place, and done rises. A start pulse repeats the search, which the tuner does after a retune and after a change of temperature. While search is high the LNA is muted, so a signal at the antenna does not disturb the decisions.

## 6 Documents

The folder doc/ holds the datasheet (doc/datasheet.rst) and three documents: Fatrix design review (the faults found in the plan and in the first cut, and the test or run that covers each), Fatrix design failures (each design failure met, with its cause and fix) and Fatrix recorded runs (the long runs made outside CI, failures included). It also holds the datasheet's curves, drawn by the gnuplot scripts in doc/plots/, and the two layout plots.

## 7 Tools

The sign-off command `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. ngspice runs every bench with one thread. The LO phases in benches/common.spice are tanh-shaped with 40 ps edges instead of pulses, because pulse corners set breakpoints that tripled the time steps of the whole receiver. They start an eighth of a period in, so that at the operating point every mixer switch is hard on or off, as while the LO runs.
