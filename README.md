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

The datasheet (doc/datasheet.rst) gives the functions, the trim procedure and the electrical characteristics over the corners, with curves. The table below gives each row of the specification with the run that made its figure. Corners are tt, ss_cold, ss_hot and ff_cold, with lbond 1.8, 2.3 and 2.8 nH where the row asks. The receiver's configuration (signoff/fatrix.toml) simulates both drawn cells, the LNA and the mixer, from their extractions with resistance and capacitance, fingers merged and wire networks reduced (section 2), in every bench; the bias, trim DACs and comparators, which are not drawn, come from their schematics (signoff prints such rows as "met on the schematic" because of them). The tank inductor is a lumped L with series R at Q = 10, and the logic is calib_fsm under Verilator in d_cosim. Unless another run is named, every figure comes from the CI run of commit 2a9a5e0 on a clean clone (`bash .ci/run`), with mismatch where the row asks for samples.

| Row | Limit | tt | Worst over corners | Source, run |
|---|---|---|---|---|
| Conversion gain, I and Q | 16 to 22 dB | 19.89 dB | 18.23 dB (ss_hot) to 20.48 dB (ff_cold); 16.34 dB at the crossing ff_bcs_hot_low (Fatrix recorded runs, section 14) | both cells extracted, receive; chain_gain at the crossings |
| Conversion gain of the drawn mixer | 16 to 22 dB | 19.78 dB | 18.18 dB (ss_hot) to 20.28 dB (ff_cold) | extracted mixer, chain_gain (signoff/mixer.toml) |
| LNA noise figure | at most 3.5 dB | 2.52 dB (worst bond wire) | 3.05 dB (ss_hot, 1.8 nH) | both cells extracted, lna_noise |
| S11 with package | at most -10 dB | -14.6 dB (worst bond wire) | -12.5 dB (ss_cold, 1.8 nH); -11.6 dB on signoff's own extraction of the LNA (signoff/lna.toml); -10.5 dB at the crossing ss_bcs_hot_low, 1.8 nH (Fatrix recorded runs, section 14) | both cells extracted, input_match |
| Supply power | at most 23 mW | 17.05 mW | (tt only) | both cells extracted, receive |
| LNA stability margin | at least 45 deg | 55.3 deg | 54.8 deg (ff_cold, 2.8 nH) | both cells extracted, lna_loop |
| Bias start-up | at most 5 us | 1.14 us | 2.2 us (ff_cold, 100 us ramp) | startup |
| Residual offset after trim | at most 8 mV | 2.75 mV (five samples) | 2.77 mV (ss_hot sample 3) | both cells extracted, calib, five mismatch samples a corner |
| Calibration cycles | at most 8 | 7 | 7 in every run | calib, as above |
| Chain IIP3 (model) | at least -12 dBm | -9.82 dBm | -10.84 dBm (ff_cold); -8.00 dBm at ss_cold | model, fitted to block runs on both extracted cells |
| Model agreement | at most 1 dB | 0.089 dB | 0.089 dB (tt) | model against the transistor chain, both cells extracted |
| Logic bench (calib_fsm around the model) | 0 failures | 0 | (no corner) | logic_sim, Icarus |
| Outputs unknown after reset | 0 | 0 | (no corner) | logic_sim, Icarus |
| Routing violations | 0 | 0 | (no corner) | logic_flow, stock OpenROAD flow on sg13g2_stdcell |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 8.876 and 0.086 ns | (worst of both corners) | logic_flow |
| Chain IIP3 (stretch) | at least -8 dBm | -9.82 dBm | -10.84 dBm (ff_cold) | model; not met |
| Chain noise figure (stretch) | at most 6 dB | 24.2 dB | 25.1 dB (ss_hot) | chain_noise estimate from block runs; not met (signoff/pending) |
| LNA mute attenuation (review case) | at least 30 dB | 38.0 dB | 35.3 dB (ff_cold) | both cells extracted, lna_mute |
| Residual offset with a -40 dBm tone (review case) | at most 8 mV | 1.65 mV | (tt only) | both cells extracted, calib_tone |
| Trim step (review case) | 3.6 to 4.4 mV | 3.81 mV | (tt only; 3.05 to 4.18 mV over the corners, model bench) | both cells extracted, dac_transfer |
| Smallest and largest step over the mean, with mismatch | 0.8 to 1.2 | 0.93 and 1.10 | (tt, five samples) | dac_transfer |
| Span cases, +50 and -50 mV (review case) | within 8 mV in 7 cycles | 0.58 mV in 7 cycles, from +40.2 and -50.2 mV | 1.91 mV in 7 cycles at ss_hot, from +36.3 and -45.7 mV | both cells extracted, calib_span |
| Mixer pair margin above saturation | at least 0.05 V | 0.160 V | 0.062 V (ss_hot); 0.023 V at the crossing ss_bcs_hot_low, not met (signoff/pending) | both cells extracted, mixer_bias |
| Mixer switch current a side | at least 170 uA | 563 uA | 354 uA (ss_cold) | both cells extracted, mixer_bias |
| Mixer common-mode loop margin | at least 45 deg | 55.3 deg | 53.6 deg (ff_cold) | both cells extracted, mixer_cm_loop |

The CI run of 2a9a5e0 ended with SIGNOFF PASS for the receiver, the LNA and the mixer, and `355 passed, 0 failed`. Every binding row is met at every corner, and the four planted faults are caught: the start-up fault, the logic fault and the mixer slip in the receiver's configuration (the slip reads -13.69 dBm at ff_cold against -12 dBm, and -12.18 dBm at tt), and the broken wire by LVS in the mixer's. The two stretch rows are not; the chain noise estimate is dominated by the mixer's gate feed resistors with the LO frozen (signoff/pending). The whole chain's two-tone run on transistors (Fatrix recorded runs, section 8) was made on the mixer with 2 pF of input coupling and was not repeated on this design: it read -10.74 dBm at ff_cold, 0.2 dB under the model's -10.54 dBm of that design and short of the -10 dBm asked of that record, and -7.62 dBm at ss_cold. The mixer's fit reads +1.32 dBm (ff_cold) to +3.73 dBm (ss_cold) at its rf pin, short of its +5 dBm budget. At the crossings of process, passives, supply and temperature (make crossings, Fatrix recorded runs, section 14) every row of the receiver holds but the mixer's pair margin at ss_bcs_hot_low and ff_bcs_hot_low, and the conversion gain keeps 0.34 dB above its lower limit at ff_bcs_hot_low. Every open item is listed in signoff/pending with its reason.

### CPU time

The CI run of commit 2a9a5e0 on a clean clone, alone on 8 cores, took 102 minutes (6145 s) against a budget of 45 and a ceiling of 60 (signoff/pending, ci_time), on 6.4 cores on average. The three configurations run side by side, and the receiver's runs go 8 at a time while the model bench's three long runs go side by side inside each of its runs, so the machine ran with up to 16 ngspice processes and each run's CPU time below is taken under that load. The budget column is the share of each bench in 300 CPU minutes, 45 minutes on 8 cores; where the measured time exceeds it the cut is named in signoff/pending (ci_time and model_bench_time).

| Bench | Configuration | Runs in CI | Budget a run | Measured a run (CI run of 2a9a5e0) | Measured in all |
|---|---|---|---|---|---|
| receive | receiver | 4 | 12 min | 19.1 to 19.4 min | 77 min |
| calib | receiver | 20 (five mismatch samples a corner) | 5 min | 6.5 to 9.2 min | 154 min |
| calib_span | receiver | 2 | 5 min | 6.5 to 6.7 min | 13 min |
| calib_tone | receiver | 1 | 5 min | 15.6 min | 16 min |
| model | receiver | 4 | 10 min | 39.6 to 39.8 min (LNA run 15.3 to 15.7, mixer run 11.5 to 12.0, chain run 10.7 to 10.8) | 159 min |
| model, in the mixer-slip fault | receiver, patched copy | 4 | 10 min | 32.8 to 36.4 min | 138 min |
| chain_gain | mixer | 4 | 6 min | 11.8 to 12.1 min | 48 min |
| the rest: build, measurement tests, DRC, LVS and extraction, input_match, lna_noise, lna_loop, lna_mute, startup and its fault, dac_transfer, chain_noise, mixer_bias, mixer_cm_loop, logic_sim, logic_flow and the logic fault | all three | | 33 min in all | | 53 min (the run's total less the rows above) |
| Sum | | | 300 min | | 658 min (user and system time of the whole run) |

## 2 Layout

The drawn core is the LNA without its tank inductor, and one mixer cell that both channels use. Each is drawn by a short Magic Tcl script (layout/lna.tcl, layout/mixer.tcl) that places the kit's devices and draws every wire, and the GDS is built from the script (`make core` builds both and runs their sign-off configurations). The plots below are drawn from the GDS by layout/plot.py (`make plot`).

| Cell | Size | Drawn as | Checks (CI run) |
|---|---|---|---|
| lna | 239.5 x 252.6 um | Input device and cascode as rows of 80 RF fingers of 5 x 0.13 um, sources on both sides of every drain, gate plates fed straight from the input capacitor. Tank MOS capacitor of 400 two-finger RF units under a TopMetal2 plate, supply port on the tank MIM | DRC 0 errors, LVS match, RF model kept on all 1000 RF fingers |
| mixer | 170.3 x 169.9 um | Switching quad with the p side's switches mirrored in the left half (1 2 2 1) and the n side's in the right (3 4 4 3), gm pair interdigitated with an RF dummy at each end, tails interleaved, bleed cells in the order feed, bleed, bleed, feed for each side, loads interleaved p n n p. The switching nodes have no spines, and their buses are 0.4 um wide with 1.6 um to their neighbours. R_S lies under the pair's buses at its centre (11 and 10 ohm of wiring to the pair's sources). The three input coupling plates stand at the top of the left column. The extraction puts 123 and 134 fF of wiring and device coupling on sw_p and sw_n, and 145 to 147 fF on the outputs | DRC 0 errors, LVS match, the broken-wire fault caught by LVS |

![LNA layout](doc/lna_layout.png)
![Mixer layout](doc/mixer_layout.png)

Magic extracts every finger of a multi-finger device as a device of its own, and signoff's extraction gives the project no way to set Magic's extresist tolerance. On those netlists the receiver's benches did not end within their time-outs. The benches therefore simulate the extraction with the fingers of each row merged (`make merged`, layout/merge_fingers.py), then its wire network reduced (layout/reduce_wires.py): wire nodes are eliminated by the star-mesh transform, the mixer's MOS body pieces, which carry no DC current, go to their nearest node, and the meshes left are thinned within 1% and 5 mohm of every resistance of a net. The wiring resistance and capacitance between the rows and the ports is kept, and so is every femtofarad. The mixer's fingers each have a gate node of their own in the poly, so they are merged across their gates too. On the LNA at tt the merge moves S11 by at most 0.04 dB and the noise figure by 0.003 dB against signoff's own netlist; against the merged netlists the reduction moves S11 by at most 0.011 dB (tt and ss_cold), the noise figure by 0.0003 dB (tt) and the conversion gain by 0.007 dB at tt and 0.020 dB at ss_hot, the corner with the least gain, and chain_gain takes 8.7 instead of 15.5 CPU minutes at tt. A merge of the mixer's parallel MOS devices, which cut a whole-receiver step by 19%, failed in CI and is not used (Fatrix recorded runs, section 13). Both configurations, the receiver's and the mixer's, simulate the reduced extraction of each drawn cell in every bench (signoff/pending, extraction_reduction).

The gm pair is simulated on the kit's RF model (rfmode=1) and the switching quad on the quasi-static model, because the quad's RF model made a mixer transient 27 times slower and moved the conversion gain by 0.13 dB at tt.

## 3 Set-up

The project needs the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Tcl 8.6 and the sign-off command `signoff`. gnuplot draws the datasheet's curves. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list signoff/pending.

Two commands do all set-up on a fresh machine:

```
make typ      # builds the logic library, then the whole receiver at typical
bash .ci/run  # installs what it uses, then make test
```

`make test` builds everything from source (the logic library, both GDS files and the merged and reduced extractions), runs the measurement tests, runs `signoff run` on each configuration in signoff/ (the receiver, the LNA and the mixer), prints signoff/pending and ends with a line `N passed, N failed`. The measurement tests write the synthetic bench runs of their cases into build/tests/cases with tests/cases/generate.tcl and hold the figures read from them to the expected results committed in tests/cases. The other targets are listed below. The long runs are recorded in Fatrix recorded runs.

| Target | What it does |
|---|---|
| `make core` | Builds the GDS of the LNA and the mixer from their Magic scripts and runs their sign-off configurations |
| `make merged` | Extracts both cells, merges their fingers and reduces their wire networks, for the benches |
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
| lo_ip, lo_in, lo_qp, lo_qn | in | Quadrature LO at 2.181 GHz, Q a quarter period late. The figures were made with each phase driven from 50 ohm, 0 V to vdd, with tanh-shaped edges of 40 ps (10% to 90%) |
| bb_ip, bb_in, bb_qp, bb_qn | out | Baseband outputs to the channel filter |
| clk | in | 10 MHz calibration clock, the comparators decide on its falling edge |
| code_i[4:0], code_q[4:0] | in | Trim codes, offset binary, 10000 at mid-scale. A higher code raises bb_p - bb_n by 2 I_u R_L a step, with I_u about 1.72 uA at tt and R_L the mixer load |
| search | in | High during the search. Lowers bb_p - bb_n by half a step and mutes the LNA |
| cmp_i, cmp_q | out | Comparator decisions, high when bb_p is above bb_n |
| vdd, vss | supply | 1.14 to 1.26 V |

## 5 Trim procedure

The tuner holds rst_n low for at least 7 us after vdd has reached 1.14 V, with the LO running: 5 us for the bias to start (the bias start-up row) and 2 us for the gate bias of the LNA (10 kohm with about 16 pF, tau 0.16 us) and of the mixers (20 kohm with about 3.3 pF, tau 65 ns) to settle. calib_fsm then sets both codes to 10000 and raises search on the first rising clock edge. On each later rising edge it clears the trial bit when the comparator output is high and sets the next lower bit. On the seventh rising edge search falls with the final codes in place, and done rises. A start pulse repeats the search, which the tuner does after a retune and after a change of temperature. While search is high the LNA is muted, so a signal at the antenna does not disturb the decisions.

## 6 Documents

The folder doc/ holds the datasheet (doc/datasheet.rst) and three documents: Fatrix design review (the faults found in the plan and in the first cut, and the test or run that covers each), Fatrix design failures (each design failure met, with its cause and fix) and Fatrix recorded runs (the long runs made outside CI, failures included). It also holds the datasheet's curves, drawn by the gnuplot scripts in doc/plots/, and the two layout plots.

## 7 Tools

The sign-off command `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. ngspice runs every bench with one thread. The LO phases in benches/common.spice are tanh-shaped with 40 ps edges instead of pulses, because pulse corners set breakpoints that tripled the time steps of the whole receiver. They start an eighth of a period in, so that at the operating point every mixer switch is hard on or off, as while the LO runs.
