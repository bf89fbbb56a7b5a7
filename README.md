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

The figures below come from simulations of the schematic (every block as kit transistors, estimated wire loads, the tank inductor as a lumped L with series R at Q = 10). None comes from an extracted layout or from the model, which are not built yet. Each names the run that made it: `signoff sim signoff/fatrix.toml BENCH --corner tt` at the typical corner and `signoff run signoff/fatrix.toml` for the corners.

| Row | Limit | tt | Worst over corners | Run |
|---|---|---|---|---|
| Conversion gain, I and Q | 16 to 22 dB | 19.04, 19.04 dB | see signoff/pending | receive, schematic |
| LNA noise figure | at most 3.5 dB | 2.63 dB | 3.28 dB (ss_hot, 1.8 nH) | lna_noise, schematic |
| S11 with package | at most -10 dB | -18.3 dB | -12.0 dB (ss_cold, 1.8 nH) | input_match, schematic |
| Supply power | at most 23 mW | 14.3 mW | (tt only) | receive, schematic |
| LNA stability margin | at least 45 deg | 56.4 deg | 56.0 deg (ff_cold) | lna_loop, schematic |
| Bias start-up | at most 5 us | 1.14 us | see signoff/pending | startup, schematic |
| Residual offset after trim | at most 8 mV | 1.93 mV (I and Q, no mismatch) | see signoff/pending | receive and calib, schematic |
| Calibration cycles | at most 8 | 7 | see signoff/pending | receive and calib, schematic |
| Chain IIP3 (model) | at least -12 dBm | not built | | |
| Chain noise figure (stretch, estimate) | at most 6 dB | see the sign-off report | | chain_noise, schematic |

The typical figures of the receive bench were: offset before trim -1.66 mV (I) and -1.37 mV (Q), after trim +1.93 mV on both, with the final codes printed as code_i and code_q. The corner figures of the LNA benches come from runs at ss_cold, ss_hot and ff_cold with lbond at 1.8, 2.3 and 2.8 nH.

The CPU time of each bench at tt, one ngspice thread, is listed below.

| Bench | CPU time at tt |
|---|---|
| receive | 13 min |
| calib | about 9 min for each sample |
| input_match | 2 s |
| lna_noise | 3 s |
| lna_loop | 2 s |
| startup | 2 s |

## 2 Set-up

The project needs the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with XSPICE and d_cosim, Verilator, Tcl 8.6 and the sign-off command `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list signoff/pending.

Two commands do all set-up on a fresh machine:

```
make typ      # builds the logic library, then the whole receiver at typical
bash .ci/run  # installs what it uses, then make test
```

`make test` builds everything from source, runs the measurement tests, runs `signoff run` on each configuration in signoff/, prints signoff/pending and ends with a line `N passed, N failed`. `make calib SEED=7` runs the calibration at every corner for one mismatch draw and prints the offset before and after trim and the final code per channel.

## 3 Pins

The pins of the top cell fatrix are listed below. Buses are single pins in SPICE (code_i4 to code_i0).

| Pin | Direction | Function |
|---|---|---|
| rf_in | in | RF input, from the pad |
| lo_ip, lo_in, lo_qp, lo_qn | in | Quadrature LO, rail to rail |
| bb_ip, bb_in, bb_qp, bb_qn | out | Baseband outputs to the channel filter |
| clk | in | 10 MHz calibration clock, the comparators decide on its falling edge |
| code_i[4:0], code_q[4:0] | in | Trim codes, offset binary, 10000 at mid-scale. A higher code raises bb_p - bb_n by 2 I_u R_L a step (4 mV at tt) |
| search | in | High during the search. Lowers bb_p - bb_n by half a step and mutes the LNA |
| cmp_i, cmp_q | out | Comparator decisions, high when bb_p is above bb_n |
| vdd, vss | supply | 1.14 to 1.26 V |

## 4 Trim procedure

The tuner holds rst_n low for at least 7 us after vdd has reached 1.14 V, with the LO running: 5 us for the bias to start (the bias start-up row) and 2 us for the gate bias of the LNA (10 kohm with about 16 pF, tau 0.16 us) and of the mixers (20 kohm with 3 pF, tau 60 ns) to settle. calib_fsm then sets both codes to 10000 and raises search on the first rising clock edge. On each later rising edge it clears the trial bit when the comparator output is high and sets the next lower bit. On the seventh rising edge search falls with the final codes in place, and done rises. A start pulse repeats the search, which the tuner does after a retune and after a change of temperature. While search is high the LNA is muted, so a signal at the antenna does not disturb the decisions.

## 5 Documents

The folder doc/ holds three documents: Fatrix design review (the faults found in the plan and the test or run that covers each), Fatrix design failures (each design failure met, with its cause and fix) and Fatrix recorded runs (the long runs made outside CI: the mixer power sweep and the power-up from a supply ramp).

## 6 Tools

ngspice runs every bench with one thread. The LO phases in benches/common.spice are tanh-shaped with 40 ps edges instead of pulses, because pulse corners set breakpoints that tripled the time steps of the whole receiver.
