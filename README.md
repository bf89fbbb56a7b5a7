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

The figures below come from simulations of the schematic: every block as kit transistors with estimated wire loads, the tank inductor as a lumped L with series R at Q = 10, the logic as calib_fsm under Verilator in d_cosim. None comes from an extracted layout or from the model, which are not built yet. The corner figures come from the run of `signoff run signoff/fatrix.toml` inside `bash .ci/run` on a clean clone (corners tt, ss_cold, ss_hot, ff_cold; lbond 1.8, 2.3 and 2.8 nH where the row asks; five mismatch samples a corner for the calibration rows), and the tt column from the same run.

| Row | Limit | tt | Worst over corners | Bench |
|---|---|---|---|---|
| Conversion gain, I and Q | 16 to 22 dB | 20.39, 20.40 dB | 18.10 dB (ss_cold) to 20.78 dB (ff_cold) | receive |
| LNA noise figure | at most 3.5 dB | 2.63 dB (1.8 nH) | 3.28 dB (ss_hot, 1.8 nH) | lna_noise |
| S11 with package | at most -10 dB | -18.3 dB (1.8 nH) | -12.1 dB (ss_cold, 1.8 nH) | input_match |
| Supply power | at most 23 mW | 14.28 mW | (tt only) | receive |
| LNA stability margin | at least 45 deg | 56.4 deg (2.8 nH) | 55.9 deg (ff_cold, 2.8 nH) | lna_loop |
| Bias start-up | at most 5 us | 1.14 us (1 us ramp) | 2.2 us (ff_cold, 100 us ramp) | startup |
| Residual offset after trim | at most 8 mV | 1.52, 1.84 mV (worst sample, I and Q) | 2.04 mV (ss_hot, sample 1) | calib |
| Calibration cycles | at most 8 | 7 | 7 in every sample | calib |
| Chain IIP3 (model) | at least -12 dBm | not built; the mixer sweep in Fatrix recorded runs points to about -18 to -16 dBm at ss_cold | | |
| Chain noise figure (stretch) | at most 6 dB | 13.7 dB | 16.2 dB (ss_hot); the LO-frozen estimate is no figure of the switching chain (signoff/pending) | chain_noise |
| LNA mute attenuation (review case) | at least 30 dB | 39.8 dB | 38.3 dB (ss_hot) | lna_mute |
| Residual offset with a -40 dBm tone during the search (review case) | at most 8 mV | 1.97, 2.00 mV | (tt only) | calib_tone |

All rows but the model rows, the logic rows and the stretch row are met. The model rows (chain IIP3, model agreement) and the logic rows (logic bench, reset, routing, setup and hold slack) have no bench yet and stand in signoff/pending. The receive bench at tt also printed the offset before trim, -1.50 mV (I) and -1.38 mV (Q), and after trim +1.99 mV on both, with the codes 16 and 16. Over the 20 calibration samples the final code was 15 or 16 on I and 16 on Q.

The CPU time of each bench at tt (one ngspice thread; `time signoff sim signoff/fatrix.toml BENCH --corner tt`, with up to 14 runs sharing 8 cores) is listed below. A whole run of `bash .ci/run` on a clean clone took 19.1 minutes (1146 s) on 8 cores with nothing else running, of which the spec check took 1133 s.

| Bench | Runs at tt | CPU time at tt |
|---|---|---|
| receive | 1 | 8.7 min |
| calib | 5 mismatch samples | 26.5 min, 5.3 min a sample |
| calib_tone | 1 | 6.4 min |
| input_match | 3 (bond wires) | 2.2 s |
| lna_noise | 3 (bond wires) | 2.3 s |
| lna_loop | 3 (bond wires) | 2.3 s |
| lna_mute | 1 | 1.6 s |
| startup | 1 (two ramps) | 1.7 s |
| chain_noise | 1 | 2.0 s |

Three long runs are recorded outside CI in Fatrix recorded runs: the mixer's two-tone power sweep at ss_cold and ff_cold (`make iip3`), the whole receiver powered up from a 1 us supply ramp with reset released by the trim procedure's rule (`make ramp`), and the calibration at every corner for mismatch draw 7 (`make calib SEED=7`, worst residual 3.42 mV at ss_hot).

## 2 Set-up

The project needs the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with XSPICE and d_cosim, Verilator, Tcl 8.6 and the sign-off command `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list signoff/pending.

Two commands do all set-up on a fresh machine:

```
make typ      # builds the logic library, then the whole receiver at typical
bash .ci/run  # installs what it uses, then make test
```

`make test` builds everything from source, runs the measurement tests, runs `signoff run` on each configuration in signoff/, prints signoff/pending and ends with a line `N passed, N failed`. `make calib SEED=7` runs the calibration at every corner for the mismatch draw 7 (five samples a corner, as the residual row) and prints the offset before and after trim and the final code per channel. `make iip3` and `make ramp` repeat the other two recorded runs.

## 3 Pins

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

## 4 Trim procedure

The tuner holds rst_n low for at least 7 us after vdd has reached 1.14 V, with the LO running: 5 us for the bias to start (the bias start-up row) and 2 us for the gate bias of the LNA (10 kohm with about 16 pF, tau 0.16 us) and of the mixers (20 kohm with 3 pF, tau 60 ns) to settle. calib_fsm then sets both codes to 10000 and raises search on the first rising clock edge. On each later rising edge it clears the trial bit when the comparator output is high and sets the next lower bit. On the seventh rising edge search falls with the final codes in place, and done rises. A start pulse repeats the search, which the tuner does after a retune and after a change of temperature. While search is high the LNA is muted, so a signal at the antenna does not disturb the decisions.

## 5 Documents

The folder doc/ holds three documents: Fatrix design review (the faults found in the plan and the test or run that covers each), Fatrix design failures (each design failure met, with its cause and fix) and Fatrix recorded runs (the long runs made outside CI: the mixer power sweep, the power-up from a supply ramp and a calibration with another mismatch draw).

## 6 Tools

ngspice runs every bench with one thread. The LO phases in benches/common.spice are tanh-shaped with 40 ps edges instead of pulses, because pulse corners set breakpoints that tripled the time steps of the whole receiver.
