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

The figures below come from the CI run of `bash .ci/run` on a clean clone of the commit before the last bench change (corners tt, ss_cold, ss_hot, ff_cold; lbond 1.8, 2.3 and 2.8 nH where the row asks; five mismatch samples a corner for the calibration rows). The receiver's configuration (signoff/fatrix.toml) simulates the drawn LNA from its extraction with resistance, fingers merged (section 2), and the mixer, bias, trim DAC and comparator from their schematics. The LNA's and mixer's own configurations simulate their rows on the extracted cell. The tank inductor is a lumped L with series R at Q = 10, and the logic is calib_fsm under Verilator in d_cosim. No figure comes from the model, which is not built yet.

In that run, two calibration samples at ss_hot and the four span runs could not be judged: the offset before trim still settled in its window, because the I mixer started from an operating point with its LO at mid-rail. The LO now starts with every switch hard on or off, and the window is back at 60 to 90 ns, clear of the clock's edges (Fatrix design failures, section 2). The calibration at tt and ss_hot and the span cases were then run again with `signoff sim`, and their figures below name that run.

| Row | Limit | tt | Worst over corners | Source, run |
|---|---|---|---|---|
| Conversion gain, I and Q | 16 to 22 dB | 17.93, 17.93 dB | 16.70 dB (ss_hot) to 18.35 dB (ff_cold) | extracted LNA, receive, CI run |
| Conversion gain, extracted mixer | 16 to 22 dB | 14.47 dB at most over the corners | 12.79 dB (ss_hot) | extracted mixer with R_S of 360 ohm, chain_gain (signoff/mixer.toml), CI run; missed, see below |
| LNA noise figure | at most 3.5 dB | 2.52 dB (1.8 nH) | 3.05 dB (ss_hot, 1.8 nH) | extracted LNA, lna_noise, CI run |
| S11 with package | at most -10 dB | -15.0 dB (1.8 nH) | -12.2 dB (ss_cold, 1.8 nH) | extracted LNA, input_match, CI run (the same in signoff/lna.toml on signoff's own netlist) |
| Supply power | at most 23 mW | 17.58 mW | (tt only) | receive, CI run |
| LNA stability margin | at least 45 deg | 55.4 deg (2.8 nH) | 54.8 deg (ff_cold, 2.8 nH) | extracted LNA, lna_loop, CI run |
| Bias start-up | at most 5 us | 1.14 us (1 us ramp) | 2.2 us (ff_cold, 100 us ramp) | startup, CI run |
| Residual offset after trim | at most 8 mV | 2.44 mV (worst sample) | 2.79 mV (ss_hot sample 2) | calib, rerun at tt and ss_hot with the LO start fixed; CI run at ss_cold (1.79 mV) and ff_cold (2.27 mV) |
| Calibration cycles | at most 8 | 7 | 7 in every sample | calib, as above |
| Chain IIP3 (model) | at least -12 dBm | not built | | |
| Chain noise figure (stretch) | at most 6 dB | 16.1 dB | 18.0 dB (ss_hot); the LO-frozen estimate is no figure of the switching chain (signoff/pending) | chain_noise, CI run |
| LNA mute attenuation (review case) | at least 30 dB | 38.5 dB | 35.7 dB (ff_cold) | extracted LNA, lna_mute, CI run |
| Residual offset with a -40 dBm tone during the search (review case) | at most 8 mV | 1.85, 1.86 mV | (tt only) | calib_tone, CI run |
| Trim step (review case) | 3.6 to 4.4 mV | 3.71 mV | (tt only; 4.15 mV at ss_hot) | dac_transfer, CI run |
| Smallest and largest step over the mean, with mismatch | 0.8 to 1.2 | 0.90 and 1.18 | | dac_transfer, five samples, CI run |
| Span cases, +50 and -50 mV (review case) | within 8 mV in 7 cycles | 0.84 mV in 7 cycles, from +51.9 and -48.4 mV | 1.69 mV at ss_hot with the earlier 8 kohm bench resistor; not run with 10 kohm | calib_span_high, calib_span_low, rerun with the LO start fixed and a 10 kohm bench resistor (Fatrix design failures, section 2) |
| Mixer pair margin above saturation | at least 0.05 V | 0.20 V | 0.11 V (ss_hot) | mixer_bias, CI run |
| Mixer switch current a side | at least 170 uA | 233 uA | 198 uA (ss_cold) | mixer_bias, CI run |
| Mixer common-mode loop margin | at least 45 deg | 52.8 deg | 50.4 deg (ff_cold) | mixer_cm_loop, CI run |

In that CI run the extracted mixer's conversion gain missed its row at every corner (12.79 to 14.47 dB): each switching node of the drawn mixer carries about 160 fF of wiring and device coupling, and R_S had 135 ohm of wiring in series (Fatrix design failures, section 5). The mixer was then changed: R_S lies beside the pair and is 150 ohm, and the input capacitor is 2 pF with gate_p on its top plate. With that change, `signoff sim signoff/fatrix.toml chain_gain --corner ff_cold,ss_hot,tt,ss_cold` (extracted LNA, mixer's schematic) read 20.87 dB at tt, 20.10 dB at ss_cold, 19.35 dB at ss_hot and 21.56 dB at ff_cold. The mixer's row on the extracted mixer (`signoff sim signoff/mixer.toml chain_gain` at four corners) then read 17.94 dB at tt, 17.34 dB at ss_cold, 16.30 dB at ss_hot and 18.57 dB at ff_cold: met, with 0.30 dB above the lower limit at ss_hot. The receiver's other benches and the CI run have not been run on the change. The table's other rows are from the design before it.

Every other transistor row that ran is met. The model rows (chain IIP3, model agreement), the logic rows (logic bench, reset, routing, setup and hold slack) and the stretch row stand in signoff/pending. The conversion gain keeps 0.70 dB above its lower limit at ss_hot, short of the 1 dB margin that the linearized mixer was to keep. The mixer's own IIP3 budget of +5 dBm at its rf pin is not met (+1.1 to +4.3 dBm at -32 and -26 dBm a tone), and the chain's two-tone run did not end (Fatrix recorded runs, sections 1.2 and 8). These, and the records that wait for a quiet machine, are listed in signoff/pending with their reasons.

The CI run on a clean clone took more than 90 minutes on 8 cores, against the budget of 45 minutes: the receiver's spec check took 2774 s, the LNA's 134 s, and the mixer's chain gain runs had not ended after 39 minutes when this was written. The wall time of each bench's run at tt in that run, with 8 runs sharing 8 cores, is listed below.

| Bench | Runs at tt | Time a run at tt |
|---|---|---|
| receive | 1 | 16.9 min (10.7 min on the schematic) |
| calib | 5 mismatch samples | 10.0 to 12.0 min a sample (9.2 min at ss_hot) |
| calib_tone | 1 | 10.3 min |
| calib_span_high, calib_span_low | 1 each | 10.0 and 10.1 min |
| dac_transfer | 1, and 5 mismatch samples | 0.5 min |
| chain_gain (extracted mixer) | 1 | over 39 min, 28 CPU minutes, not ended when this was written (4.3 min on the schematic) |
| input_match, lna_noise, lna_loop | 3 each (bond wires) | about 1 s each |

## 2 Layout

The drawn core is the LNA without its tank inductor, and one mixer cell that both channels use. Each is drawn by a short Magic Tcl script (layout/lna.tcl, layout/mixer.tcl) that places the kit's devices and draws every wire, and the GDS is built from the script (`make core` builds both and runs their sign-off configurations). The plots below are drawn from the GDS by layout/plot.py (`make plot`).

| Cell | Size | Drawn as | Checks (CI run) |
|---|---|---|---|
| lna | 239.5 x 252.6 um | Input device and cascode as rows of 80 RF fingers of 5 x 0.13 um, sources on both sides of every drain, gate plates fed straight from the input capacitor. Tank MOS capacitor of 400 two-finger RF units under a TopMetal2 plate, supply port on the tank MIM | DRC 0 errors, LVS match, RF model kept on all 1000 RF fingers |
| mixer | 170.3 x 133.8 um | Switching quad with the p side's switches mirrored in the left half (1 2 2 1) and the n side's in the right (3 4 4 3), gm pair interdigitated with an RF dummy at each end, tails and bleed interleaved, loads interleaved p n n p; the switching nodes have no spines, and R_S lies under the pair's buses at its centre (11 and 10 ohm of wiring to the pair's sources); about 160 fF of wiring and device coupling on each switching node and 110 to 116 fF on the outputs | DRC 0 errors, LVS match, the broken-wire fault caught by LVS |

![LNA layout](doc/lna_layout.png)
![Mixer layout](doc/mixer_layout.png)

Magic extracts every finger of a multi-finger device as a device of its own, and signoff's extraction gives the project no way to set Magic's extresist tolerance. On those netlists the receiver's benches did not end within their time-outs. The benches therefore simulate the extraction with the fingers of each row merged (`make merged`, layout/merge_fingers.py). The wiring resistance and capacitance between the rows and the ports is kept. The mixer's fingers each have a gate node of their own in the poly, so they are merged across their gates too. On the LNA at tt the merge moves S11 by at most 0.04 dB and the noise figure by 0.003 dB against signoff's own netlist. The receiver's configuration simulates the extracted LNA in every bench, and the mixer from its schematic, because with both cells extracted the whole-receiver benches ran more than three times as long as on the schematic. The mixer's row (conversion gain) runs on the extracted mixer in signoff/mixer.toml.

The gm pair is simulated on the kit's RF model (rfmode=1) and the switching quad on the quasi-static model, because the quad's RF model made a mixer transient 27 times slower and moved the conversion gain by 0.13 dB at tt.

## 3 Set-up

The project needs the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with XSPICE and d_cosim, Verilator, Tcl 8.6 and the sign-off command `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list signoff/pending.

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

The folder doc/ holds three documents: Fatrix design review (the faults found in the plan and in the first cut, and the test or run that covers each), Fatrix design failures (each design failure met, with its cause and fix) and Fatrix recorded runs (the long runs made outside CI, failures included). It also holds the two layout plots.

## 7 Tools

The sign-off command `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. ngspice runs every bench with one thread. The LO phases in benches/common.spice are tanh-shaped with 40 ps edges instead of pulses, because pulse corners set breakpoints that tripled the time steps of the whole receiver. They start an eighth of a period in, so that at the operating point every mixer switch is hard on or off, as while the LO runs.
