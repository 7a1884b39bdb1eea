# demure-bridge

demure-bridge is a closed-loop, three-level class-D driver for the receiver of a hearing aid, on IHP
SG13G2. It takes a 2-bit, three-level stream at 6.4 MHz (an oversampling ratio of 160 over 20 kHz) and
drives the receiver from an lv-MOS H-bridge on the SoC's 1.2 V rail. A second-order feedforward
sigma-delta loop sets the bridge's pulse density. Its first integrator is a hybrid: a 1 pF switched
capacitor CS1 takes the discrete-time input, and a trimmable rppd array RF takes the continuous-time
bridge output into the same active-RC integrator, so the loop suppresses supply and switching noise at
the pins that the receiver sees. The technique follows "A sigma-delta modulator based class-D audio
amplifier with digital input" (section III.1, the analog sigma-delta modulator).

```
               VREF                          TRIM6..0
                |                               |
 D1,D0 --> [state_logic: D register] --> [CS1 DAC] --> summing <-- [RF arrays] <----- HP, HN
                                                          nodes                          ^
                                                            |                            |
                                           [ota1, CI1]  -- y1 --> [int2] -- y2           |
                                                int1_core   |                |           |
                                                            +--> quant3 <----+           |
                                                                   | QP, QN              |
 CLK --> [clkgen] -- phases, strobes                               v                     |
   |                                      TEN, TS --> [state_logic: state mux] --> Q1, Q0|
   +--> [guard] -- HOLD, RST                                       |                     |
                                                              [nov_buf] --> [hbridge] --+--> receiver
                                                                             PVDD, PVSS      32 ohm + 1 mH
```

## Results

The figures below come from the `.ci/run` of 2026-12-24 on a clean clone of commit 0e9eefd, at the
four locked corners, which took 32 minutes 51 seconds (241 CPU-minutes) on this machine's 8 cores
with no other simulation running. Both `signoff/int1_core.toml` and `signoff/demure_bridge.toml` ended
SIGNOFF PASS; the parts not built yet stand in `signoff/pending` under keys without a colon. That
run also held the guard's runs and the DC supply runs in `loop_dc` at tt, which took it past CI's
30 minutes; they have since moved to `make guard-runs`, and the decks that CI still runs are
unchanged. The column "extracted core" simulates int1_core's
extracted layout (Magic, capacitance only, reduced as in Layout) with every other block as its
schematic; the column "schematic" is the CI run of 2026-12-23 on commit df75cdf, before int1_core
was drawn, whose cells are the same except the decap cell and nov_buf's last stages on PVDD, and
whose bridge benches fed ideal supplies. Blocks other than int1_core are not drawn, so their rows
in the run of 0e9eefd sit in the column "extracted core" with schematic figures (transistor level,
with junction areas and estimated wire loads between the blocks, the bridge benches through package
pins). The rows marked "model" come from the loop model with its parameters characterised from the
extracted core and the other blocks' schematics at each corner (Loop model).

| Row | Limit | Schematic | Extracted core | Where (extracted) | Status |
|:--|:--|:--|:--|:--|:--|
| track_typ: DC tracking after trim at tt | at most 1% of full scale | 0.255% | 0.303% | tt | met |
| track: DC tracking after trim, every corner | at most 1% of full scale | 0.477% (ss_cold) | 0.792% | ff_cold | met |
| ota1_gain, y1 at 0, +-150 and +-250 mV a side | at least 50 dB | 53.3 dB | 53.7 dB | ss_hot | met |
| ota1_ugb, with the integrator load | at least 60 MHz | 72.1 MHz | 63.3 MHz | ss_hot | met |
| ota1_pm, with the integrator load | at least 55 degrees | 65.5 degrees | 66.4 degrees | ff_cold | met |
| ota1_cm_pm | at least 45 degrees | 61.7 degrees | 58.4 degrees | ss_cold | met |
| power at tt | at most 1.6 mW | 0.716 mW | 0.717 mW | tt, -1/2 of full scale | met |
| ota2_pm, worse of both phases | at least 55 degrees | 91.2 degrees | | ff_cold | met |
| ota2_cm_pm | at least 45 degrees | 92.3 degrees | | ss_cold | met |
| cmp_offset, 40 samples | at most 15 mV | 5 mV | | ss_cold, sample 40 | met |
| nov_dead | at least 1 ns | 1.42 ns | 1.42 ns | ff_cold | met |
| nov_shoot | at most 100 uA | 3.3 uA | 3.1 uA | ff_cold | met |
| bridge_r | at most 2 ohm | 1.39 ohm | 1.42 ohm | ss_hot | met |
| track_budget, 40 samples, own row | at most 1% of full scale | 0.81% | | ss_hot, sample 6 | met |
| track_budget_cold, 40 samples, own row | at most 1% of full scale | 0.91% | | ss_cold, sample 6 | met |
| int1_core DRC, LVS, extraction | zero errors, a match | | clean, 1195.5 um x 240.6 um | | met |
| model_agree, model against extracted runs | at most 0.5% of full scale | | 0.265% | tt | met |
| sndr at -6 dBFS, model, worst mismatch sample | at least 70 dB | | 72.45 dB | ss_hot | met |
| sndr_matched, model, own row | at least 70 dB | | 77.46 dB | ss_hot | met |
| dr (stretch), model, worst mismatch sample | at least 80 dB | | 75.82 dB (85.30 dB matched) | ff_cold | not met |
| ripple_217, model, 100 mV peak on PVDD, own row | at most -80 dBFS | | -84.13 dBFS | ss_hot | met |
| ripple_1k, model, 100 mV peak on PVDD, own row | at most -80 dBFS | | -85.08 dBFS | tt | met |

The production test logic's rows, from the same run, judge its RTL, a gate netlist and the routed
netlist rather than transistors (Production test logic):

| Row | Limit | Figure | Where | Status |
|:--|:--|:--|:--|:--|
| qsum_bench: failed checks of the bench on the loop model | 0 | 0 of 55 | RTL | met |
| qsum_reset: outputs unknown after reset | 0 | 0 | RTL and gate netlist | met |
| qsum_route: route violations | 0 | 0 | routed | met |
| qsum_setup: worst setup slack with a 5% derate | at least 0 ns | 67.56 ns | slow corner | met |
| qsum_hold: worst hold slack with a 5% derate | at least 0 ns | 0.192 ns | fast corner | met |

The ota1 rows of `signoff/int1_core.toml` (the locked bandwidth row and own gain, phase and
common-mode rows) read the same extracted figures. ota1 at each corner, worst of the ten cases of
`ota1_ac`, schematic against extracted core:

| Corner | Gain | Unity-gain frequency | Phase margin | Common-mode margin |
|:--|:--|:--|:--|:--|
| tt | 59.3 / 59.6 dB | 88.1 / 84.3 MHz | 71.1 / 70.8 degrees | 62.9 / 65.3 degrees |
| ss_hot | 53.3 / 53.7 dB | 72.2 / 63.3 MHz | 75.5 / 76.3 degrees | 77.4 / 74.4 degrees |
| ss_cold | 61.7 / 62.1 dB | 90.5 / 80.0 MHz | 71.8 / 72.8 degrees | 61.7 / 58.4 degrees |
| ff_cold | 61.6 / 61.6 dB | 113.6 / 101.7 MHz | 65.5 / 66.4 degrees | 67.3 / 65.9 degrees |

The schematic column of this table comes from `signoff sim signoff/int1_core.toml ota1_ac
--schematic` on the bench of 2026-12-23, before the cancel and VSS arrays were rebuilt (design note
on P/N mismatch in the loop model, attempt 2), and agrees with the schematic CI figures above. The
extracted column is the CI run of 49730b9. The cancel arrays' switches at the summing nodes and the
wiring cost 4 to 12 MHz of bandwidth against that schematic; ss_hot keeps 3.3 MHz over its 60 MHz
limit (design note on ota1's bandwidth lost to trim-switch capacitance).

Loop figures of the extracted runs: the loop gain at the reference code reads 1.046 at tt, 1.268 at
ss and 0.850 at ff (1.042, 1.260 and 0.845 on the schematic), so the trim lands on code 50 at tt, 2 at
ss and 114 at ff (51, 3 and 116). The trim check reads +0.068% of full scale at tt, -0.152% at ss and
-0.386% at ff. The output at 0 reads -0.19 to -0.29 mV at every corner, and the summing nodes sit at
342 to 344 mV at tt, 322 to 324 mV at ss and 363 to 365 mV at ff on average. Over the windows they
reach 307 to 368 mV at tt, 291 to 344 mV at ss and 327 to 386 mV at ff, inside ota1's input range
of 21 to 922 mV at tt, 65 to 791 mV at ss_hot, 0 to 742 mV at ss_cold and 13 to 1070 mV at ff_cold
(at least 228 mV of margin, at ss_hot). The track row at ff_cold rose from 0.334% to 0.792% when the
arrays were rebuilt; the cause is not traced (design note on P/N mismatch in the loop model). The first drawing of the core put
8.9 mV of offset at the output through CS1's plate wiring (design note on the output offset from
CS1's plate wiring). No loop run stopped. With the supply pins, bridge_nov reads a peak Vds of 1.74
to 1.85 V and a peak Vgd of 1.69 to 1.85 V on the power devices (1.70 to 1.84 V and 1.64 to 1.80 V
with ideal supplies), above the kit's 1.65 V rating for up to 2.8 ns a clock, which is open (design
note on overstress). ota1's offset on 40 samples and the loop runs on the
worst sample (schematic) are in the design note on ota1's offset, the block benches at the crossings
of the specification's ranges in the design note on the crossings, and the full-scale stream at tt
and ss_hot (schematic, run once each outside CI) in the design note on the full-scale stream. The
waveforms of `make sim` follow; they were drawn on the schematic before int1_core was drawn.

![Whole circuit at tt on half a period of a -6 dBFS sine](doc/waves_tt.png)

Model figures at each corner, with the mismatch sample of 40 whose RF and cancel mismatch differ
most, and with matched sides:

| Corner | model_err | SNDR | SNDR matched | DR | DR matched | 217 Hz ripple | 1 kHz ripple | In-band .noise |
|:--|:--|:--|:--|:--|:--|:--|:--|:--|
| tt | 0.265% | 74.96 dB | 78.30 dB | 76.74 dB | 84.56 dB | -84.41 dBFS | -85.08 dBFS | 21.8 uV |
| ss_hot | 0.183% | 72.45 dB | 77.46 dB | 77.52 dB | 86.41 dB | -84.13 dBFS | -88.40 dBFS | 24.1 uV |
| ss_cold | 0.244% | 72.95 dB | 77.79 dB | 78.29 dB | 87.10 dB | -87.33 dBFS | -92.08 dBFS | 20.8 uV |
| ff_cold | 0.158% | 76.23 dB | 78.81 dB | 75.82 dB | 85.30 dB | -91.29 dBFS | -88.00 dBFS | 20.8 uV |

The model's bridge parameters are characterised through the supply pins, so its switch
resistances include each rail's 0.2 ohm pin, while the transistor loop runs that it is compared
with still feed the supplies ideally; against the run of 49730b9 (bridge characterised on ideal
supplies) SNDR moved by -0.4 to +0.5 dB and the ripple tones by up to 1.2 dB.

The model reads the outputs at +-1/2 of full scale up to 0.5% of gain below the extracted
transistors, except at ff_cold, where it reads +1/2 0.3% above them. Its gain is RF x CS1 / Ts with CS1 and CI1 as the drawn capacitors, without the
extracted wiring's coupling into their plates, which is one candidate for the difference; it has
not been traced. The in-band .noise of the continuous-time path alone is 21 to 24 uV; with CS1's sampled noise
and the loop's own quantization the model's output carries 32 to 41 uV with matched sides. The
mismatch sample adds an error that follows |Q|, which the loop does not shape. With the cancel
resistors rebuilt and the arrays at w = 2 um it costs 2.6 to 5.0 dB of SNDR, and the ripple tones
stay at -84.1 dBFS or below (design note on P/N mismatch in the loop model). The cancel resistor reads
0.9973 to 1.0019 of 2 x RF at both CX levels, and its P/N sigma over 40 samples (0.036% to 0.045%)
stays below RF's (0.037% to 0.049%).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13, Magic 8.3, Yosys with read_slang, OpenROAD and its flow scripts under `$FLOW_HOME`, KLayout's Python module (in
the Python named by `$PYTHON_EXE`), Python 3 with its `venv` module, and `signoff`, the project's sign-off tool, which judges every figure against the locked limits in
`signoff/demure_bridge.limits.toml` and `signoff/int1_core.limits.toml`. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. Every make target first makes the Python environment under `build/venv` from
`requirements.txt`, so a fresh clone needs no other set-up.

| Command | What it does |
|:--|:--|
| `make test` | the test command: unit tests of the measurement and netlist code, the int1_core layout and its extraction, then `signoff run` on every configuration in `signoff/`, side by side |
| `make layout` | draws int1_core with Magic into `build/layout/int1_core.gds` |
| `make pex` | extracts it (capacitance only) and reduces the netlist for simulation into `build/layout/int1_core_pex.spice`, which every bench simulates |
| `make layout-png` | draws `doc/int1_core_layout.png` from the GDS |
| `make sim` | the whole circuit at tt on a 20 kHz sine at -6 dBFS, written to `doc/waves_tt.png` |
| `make fullscale CORNER=ss_hot` | the full-scale stream (+1 for 200 clocks, then -1) at one corner (tt by default) after a trim at that corner's process, outside CI |
| `make checks` | block checks at tt: clock phases, state logic, guard, int2 step, bridge drive power |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges in `benches/crossings.toml`, outside CI |
| `make match` | ota1's offset and the P/N mismatch of RF, the cancel resistors and CS1 on 40 fixed-seed samples at tt, outside CI |
| `make qsum` | the production test logic's bench, reset test and flow, about 1.5 minutes |
| `make q-delay` | the Q pins' delay from CLK at the four corners, outside CI |
| `make qsum-params` | writes `tests/cases/model_tt.txt`, the loop model's parameters at tt for `qsum_bench`, from a `model_audio` run, outside CI |
| `make guard-runs` | the guard's runs (CLK stopped for 5 us, TEN raised and released with the loop running) and the DC supply-rejection runs on the whole circuit at tt, outside CI |
| `make method-check` | every loop run of CI at each corner, the same runs with 0.1 fF on every node of one block, and the half-scale runs at tt and ss_hot at reltol = 1e-5, outside CI |

`.ci/run` installs the system packages it needs, checks for the tools above and runs `make test`.
Every target that simulates first draws and extracts int1_core.
One bench at one corner runs with `make bench BENCH=ota1_ac CORNER=tt`, which calls
`signoff sim signoff/demure_bridge.toml BENCH --corner CORNER` with the environment on PATH.

## Interface

| Port | Direction | Description |
|:--|:--|:--|
| VDD, VSS | supply | 1.08 to 1.32 V for the loop, the logic and the gate pre-drivers |
| PVDD, PVSS | supply | the same rail on pins of its own, for the bridge switches and their gate drivers' last stages |
| CLK | input | 6.4 MHz, 50% duty; the quantizer decides on the rising edge |
| VREF | input | 0.9 V reference, the input DAC's level |
| IBIAS | input | 10 uA into the IP; every bias is mirrored from it |
| D1, D0 | input | the stream: 01 = +1, 11 = -1, 00 = 0, and 10 is taken as 0; D may change up to 10 ns after CLK rises and is registered on the falling edge |
| TRIM6 to TRIM0 | input | static code, RF = 161.7 kohm x (0.78 + 0.44 x code / 127) |
| TEN, TS1, TS0 | input | static test pins; with TEN high the bridge holds the state TS (encoded as D) and both integrators are held in reset. CLK must run while TEN is high, because the guard holds the bridge at 0 whenever CLK stops |
| HP, HN | output | half-bridge outputs to the receiver |
| Q1, Q0 | output | the quantizer's code (encoded as D), for the production test logic |

Full scale is 0.9 V of averaged differential output, V(HP) - V(HN). A stream of all +1 is full scale,
about 28 mA in a 32 ohm receiver.
The receiver is 32 ohm in series with 1 mH; bridge_nov, the bridge characterisation and the loop
runs put 200 kohm across the inductor (a Q of 1590 at 20 kHz and 5 at 6.4 MHz), while the loop model
and the `q_delay` deck take the inductor as ideal.

## Design

Each block is one hand-written ngspice subcircuit in `cells/`. The top cell `demure_bridge` wires
them with estimated wire loads (the kit's `cparasitic`) for the routing between blocks, which is
not drawn; int1_core's own wiring comes from its extraction. The bridge's nodes take their wire
loads to PVSS and every other node to VSS.

| Block | Contents |
|:--|:--|
| `bias` | 10 uA mirror into each analog block, VCM = VDD/2 |
| `clkgen` | non-overlapping phases P1 (CLK low) and P2 (CLK high), early phases for bottom-plate switching, comparator strobe |
| `guard` | power-on and missing-clock detector; holds state 0 and both integrators in reset until CLK runs, releases on a CLK edge |
| `int1` | int1_core with its gate drive in standard cells: the DAC decode, the trim-bit inverters, the reset inverter and the cancel network's NOR of the bridge requests HPON and HNON |
| `int1_core` | the drawn core: ota1, CI1 (8 pF a side) with reset, CS1 as two 0.5 pF halves a side and its switches, two RF arrays, the common-mode cancel resistors (2 x RF from CX) and 2 x RF to VSS |
| `ota1` | two-stage fully differential op-amp, PMOS input, feedforward compensation, continuous-time CMFB |
| `rf_array` | RF: rppd trim array at w = 2 um, seven binary segments with NMOS bypass switches |
| `rf2_array` | trim array of twice RF for the cancel and VSS resistors, one string of bypass switches at its end B |
| `int2` | switched-capacitor integrator (CS2/CI2 = 1/4) on a folded-cascode OTA with switched-capacitor CMFB |
| `quant3` | two offset-storing comparators at u = y1 + 2 y2 = +50 mV and -50 mV |
| `state_logic` | D register, TEN and TS synchronisers, state mux, Q outputs |
| `nov_buf`, `hbridge` | gate-sensing non-overlap drivers, their last stages on PVDD and PVSS, and two lv-MOS half-bridges |
| `decap` | supply decoupling: 600 pF on VDD and 1 nF on PVDD of MIM, each behind a damping rsil resistor (about 1.06 mm2, not drawn) |

The loop's coefficients (CS1/CI1 = 1/8, CS2/CI2 = 1/4, a1 = 1, a2 = 2, thresholds at u = +-50 mV)
were chosen on a behavioural model for an out-of-band noise gain below 2, integrator swings below 0.3 V
and stable operation at 90% density with the bridge's levels at ss_hot.

## Layout

`layout/int1_core.tcl` draws int1_core in one Magic script from the kit's device generators
(`make layout`). The left stack holds ota1's NMOS, PMOS and rhigh rows, the core's switches, CI1
and the four CS1 halves; the right stack holds RF and the cancel and VSS arrays in three P/N pairs,
interdigitated piece by piece over one row of bypass switches. ota1's matched pairs are split into
units in ABBA order (the input pair ABBAABBA) with dummies at each end, and the CS1 halves sit in
the order PA NA NB PB about one centre. Nets run on Metal3 tracks in the channel beside each row and
join across channels on Metal4; the summing nodes, the outputs and CS1's top plates take the outer
tracks in mirrored order, and the two top plates' tracks run over the same span. Magic leaves the
resistor marks (EXTBlock, and nSD on rhigh) out of its GDS, and `layout/resistor_marks.py` adds
them. The core is 1195.5 um by 240.6 um.

![int1_core, drawn by make layout-png](doc/int1_core_layout.png)

`make pex` runs `signoff extract` (Magic's extraction, capacitance only) and reduces its netlist
with `layout/reduce_pex.py`: parallel fingers become one device, couplings to the supplies, trim
lines and VREF go to VSS at the other node, and couplings under 1 fF into the RF arrays go to VSS
at both nodes, so that each node keeps its capacitance (design note on the extracted core's
simulation time). signoff checks that this netlist matches the schematic and keeps at least half of
Magic's capacitance. Every bench that holds int1_core simulates it, so every ota1 row and the loop
runs are judged on the extracted core; the other blocks are schematics.

## Loop model

`model/demure_loop.sv` is a real-number SystemVerilog model of the loop, run in Icarus Verilog by
`model/run.py` with `model/loop_tb.sv`, which feeds it one code a clock and writes one record line a
clock. It steps clock by clock and integrates each clock exactly over its pieces of constant
bridge drive:

| Part | What the model does |
|:--|:--|
| first integrator | CS1 dumps the code sampled in the last phase 1 in phase 2, settling with ota1's unity-gain frequency and the feedback factor CI1/(CI1 + CS1); each summing node takes its RF current from HP or HN through a first-order lag (the RF line's own delay), its cancel current from CX through the cancel resistor's own lag, and its current to VSS; the summing nodes sit at -y1/A plus ota1's offset, so ota1's finite gain leaks CI1 through RF, the cancel pair, the VSS pair and CS1 (a noise gain of 3) |
| second integrator | y2 keeps int2_keep of itself and adds int2_gain times the y1 it sampled at the end of phase 2 |
| quantizer | each comparator trips on the line through its measured trip points on y1 and on y2, on the rising CLK edge |
| bridge | the switch that is on leaves at the decision delay, the other enters after the dead time; a pin in the dead time sits a body-diode drop past the rail that the load current drives it to; the on switches drop I x R; PVDD may carry ripple |
| receiver | 32 ohm in series with 1 mH, integrated exactly on each piece |
| noise | ota1's and the resistors' noise as a voltage in series with the bridge output as RF sees it (white plus a bank of one-pole processes for 1/f), and CS1's sampled noise on each dump, from Gaussian draws with a fixed seed |

Every parameter comes from block simulations at the corner and trim code of the run, through the
corner's netlist (`model/characterise.py`); none is typed in, and the model stops when one is
missing. `model/char_int1.py` measures CS1 and CI1 (copies of the netlist's capacitors), RF, the cancel
and VSS resistors and the lags of RF and the cancel resistor at the code, the summing nodes' level, ota1's gain and
unity-gain frequency in the extracted core as `ota1_ac` measures them, the core's .noise referred to
the bridge pins and fitted as white plus 1/f, CS1's sampled noise from .noise of its switch networks,
and the P/N mismatch of RF, the cancel pair and CS1 on 40 fixed-seed samples, whose standard
deviations it prints with the cancel resistor over 2 x RF at both CX levels. `model/char_loop.py`
measures int2's step and leak, the comparators' trip points with auto-zero running, the decision delay
and dead time from CLK through clkgen, quant3, state_logic, nov_buf and hbridge, and the bridge's
switch resistances and diode drop. The noise is an estimate from .noise, since ngspice has no
periodic noise analysis and its devices are silent in a transient.

`model_audio` characterises the blocks at its corner, trims the model's RF x CS1 / Ts to the trim
target from RF and CS1 at code 64 at 27 C and 1.2 V, and runs six streams of 2^16 clocks after 2048
clocks of settling: a 1074.2 Hz tone (11 cycles in the record) at -6 dBFS and at -60 dBFS, each with
the mismatch sample whose RF and cancel mismatch differ most and with both sides matched, and
+1/2 of full scale with 100 mV peak of PVDD ripple at 217 Hz and at 1 kHz. The input streams come
from a second-order three-level modulator (`model/stimulus.py`), whose own error lies near -98 dB
at -6 dBFS. `measure/spectrum.py` takes each record through a four-term Blackman-Harris window:
SNDR sums the noise and harmonics from bin 5 to 20 kHz, the tone is 9 bins, and the dynamic range is
the -60 dBFS tone's SNR plus 60 dB. A single record's noise reading scatters by about 0.5 dB.
`loop_dc` runs the model at its corner's trim code on the same three DC streams, without noise or
mismatch, over 8192 clocks with the same charge correction, and prints the worst difference from
the transistors as `model_err_pct`.

## Production test logic

`rtl/qsum.sv` lets a tester read the loop's DC transfer without an analyser. It sums the signed
quantizer codes Q1, Q0 over a window of exactly 4096 clocks and shifts the 14-bit two's-complement
count out, MSB first. It is synthesisable SystemVerilog for sg13g2_stdcell and sits outside the loop,
on the IP's CLK.

| Port | Direction | Description |
|:--|:--|:--|
| clk | input | the IP's CLK |
| rst_n | input | asynchronous reset, active low |
| start | input | sampled on the rising edge; starts a window, and restarts one that is running |
| shift | input | while the count is held, each rising edge with shift high moves the next bit to sdo |
| q[1:0] | input | Q1, Q0 of the IP (encoded as D) |
| sdo | output | the count, MSB first; low while no count is held |
| busy | output | high while a window runs |
| ready | output | high while a count is held |

The edge that samples start makes the first decision of the window, and the count holds the codes
of that edge and the 4095 after it. busy is high for exactly 4096 edges, and at the 4096th edge ready
rises with the count's MSB on sdo. The next 13 edges with shift high bring the other bits, and
further shifts give zeros. A new start drops the count being read, so sdo stays low until the new
window ends. The count spans -4096 to +4096.

Q is registered on the falling CLK edge, half a period after the decision, because Q changes up to
2.10 ns after the rising edge and a change from 00 to 11 passes through 01 or 10. That bound is a
schematic figure from `make q-delay` (2026-12-23, on the cells of commit 829b842), which runs the
`q_delay` deck from CLK through clkgen, quant3 and state_logic to the Q pins with 100 fF on each; the
slowest bit is at ss_cold. The deck decides on 10 mV of overdrive, which gives the slowest change;
larger inputs decide sooner, so in the loop Q can change earlier than the deck's 0.68 ns at ff_cold,
and the earliest change is not bounded. The constraints (`qsum/flow/qsum.sdc`) give Q an input delay
of 0 to 2.5 ns after the rising edge, the tester's pins 10 ns, and a 5% derate on every delay.

| Bench | What it runs |
|:--|:--|
| `qsum_bench` | `benches/qsum_tb.sv` in Icarus: the loop model on the tt parameters of `tests/cases/model_tt.txt` drives qsum through the Q pins with 0.68 ns on one bit and 2.10 ns on the other (swapped every window) and one decision 40 ns late; windows at +1/2, -1/2, 0, +1 and -1 of full scale, a -6 dBFS tone, Q held at +1 and at -1, a shift interrupted by a new start, and a start within a window; each count against the bench's own sum of the codes it recorded, and the window's length and the outputs while it runs |
| `qsum_reset` | `benches/qsum_reset_tb.sv` in Icarus on the RTL and on a Yosys gate netlist with the kit's Verilog models: reset with the clock stopped, held against active inputs, released, then a window; any output unknown after reset took hold counts |
| `qsum_flow` | the stock OpenROAD flow on ihp-sg13g2 (`qsum/flow/config.mk`), with CORNERS = slow fast, then OpenSTA on the routed database with its extracted parasitics, one corner at a time; the router's DRC and antenna violations and the worst setup and hold slack |

`tests/cases/model_tt.txt` is written by `make qsum-params` from the block characterisation that
`model_audio` prints at tt. The bench runs in about 6 s and the flow in about 1.2 minutes on 2 cores.
The flow's tracks follow the cells' grid (`qsum/flow/tracks.tcl`), which cut the routers' CPU time
from about 165 s to 47 s on this design. The routed block holds 359 cells (44 flip-flops, 197 gates and
inverters, 103 buffers from the flow's timing repair, and 15 clock-tree cells) in a 150 um square die at 50%
utilisation, with 0.192 ns of hold slack at the fast corner and 0.740 ns at the slow one, and
67.56 ns of setup slack, set by the reset's recovery check at the falling-edge registers.

## Verification

Every row of the specification has one bench, named as its figure's prefix in the locked limits.
`signoff run` runs them at the four locked corners (tt; ss at 1.08 V and 85 C or 0 C; ff at 1.32 V
and 0 C, with resistors and capacitors at their matching corners).

| Bench | Kind | What it runs |
|:--|:--|:--|
| `ota1_ac` | deck | the extracted int1_core alone as an integrator with real loads (its gate drive held at int1's levels for code 0 through 200 ohm, IB and VCM from the bias cell's devices placed in the bench), summing nodes at the loop's level, both loops opened by double injection at its loop-break ports, switches held in each phase in turn, y1 held at 0, +-150 and +-250 mV a side; the worst case's gain, unity-gain frequency, phase margin and CMFB margin |
| `ota2_ac` | deck | a bare ota2 with int2's capacitors and a real quantizer load, held in P1 and in P2; the smaller margin |
| `cmp_offset` | deck | quant3 with auto-zero running and a slow ramp of y1; the worse comparator's trip-point error referred to u (40 fixed-seed samples at ss_hot and ss_cold) |
| `bridge_nov` | deck | state_logic, nov_buf, decap, hbridge and the receiver through every state change with the receiver current preset to +28, 0 and -28 mA; dead time between the power gates' threshold crossings, shoot-through from the model's channel currents, each power device's peak Vds, Vgd and Vgs and its longest time above 1.65 V in a clock |
| `track_budget` | deck | ota1 in resistive feedback and each side's RF, cancel pair, VSS pair and CS1 halves at the trim conditions and the corner, on 40 fixed-seed samples at ss_hot; gain error plus output offset from the loop's averaged DC balance after trim |
| `bridge_ron` | deck | TEN forcing +1 and then -1 with 28 mA through the path, from the PVDD pin to the PVSS pin |
| `loop_dc` | command | the whole circuit with the extracted int1_core: trim at 27 C and 1.2 V, then -1/2, 0 and +1/2 of full scale at the corner; then the blocks characterised at the corner and the loop model on the same inputs and trim code. |
| `model_audio` | command | the blocks characterised at the corner, then the loop model: SNDR at -6 dBFS, dynamic range, SNDR with matched sides, and the output tone with PVDD ripple at 217 Hz and 1 kHz |
| `power` | command | the whole circuit with the extracted int1_core at tt without the receiver, worst of -1/2, 0 and +1/2, each averaged over whole periods of its code pattern (8 clocks, 4 at 0) after 8 clocks of settling |
| `qsum_bench`, `qsum_reset`, `qsum_flow` | command, no corners | the production test logic's bench on the loop model, its reset test and the stock flow (Production test logic) |

Every loop transient starts from a supply ramp, so it also shows start-up: the guard holds the loop
until CLK runs and releases it from zero on the second CLK edge. Digital inputs come through 200 ohm
with 1 ns edges and VREF through 20 ohm. The bridge benches and the model's bridge
characterisation feed VDD, VSS, PVDD and PVSS each through a package pin of 0.2 ohm and 1 nH, with
1 pF of its own between the two, and VSS and PVSS return apart to the board's ground. The loop
benches still feed VDD and PVDD ideally with VSS and PVSS on ground: with the pins a CI run took 35
minutes, and this stands in `signoff/pending` (design note on supply pins and on-chip decoupling).

`make guard-runs` (bench `guard_loop`) runs the whole circuit at tt at the typical trim code (50,
the code that `loop_dc` solves at tt), at +1/2 of full scale, and judges tracking as `loop_dc`
does, over 8 windows of 16 clocks after 8 clocks of settling, so the windows end 32 clocks after a
restart, inside the 40 that the guard is allowed. A stopped CLK is held low for 5 us after 8 clocks,
and the bridge and the reset are timed from the last rising edge before the stop. TEN is raised
with TS = +1 after 8 clocks and released 6 clocks later, each 0.3 of a clock after a CLK edge. The
bridge counts as at 0 while both outputs stay below a tenth of the supply, and the reset as held
while the guard's RST is above half of VDD. Two more runs hold PVDD at 1.08 V and at 1.32 V with
VDD at 1.2 V for the DC supply rejection, and start CLK 5 us after the supplies reach their level,
so they also show the power-up hold. The supply figure is the change of the median of the 8
windows, because the few windows that end next to a bridge edge err by about 10 mV and do not
cancel to within 0.1% (design note on supply pins and on-chip decoupling). These runs ran in
`loop_dc` at tt in the CI run of 0e9eefd, which took CI past 30 minutes, so they stand in
`signoff/pending` (guard-runs, supply-rejection) with its figures:

| Figure | Bar | CI run of 0e9eefd, tt |
|:--|:--|:--|
| CLK stopped: bridge at 0 after the last edge | at most 1 us | 0.393 us |
| CLK stopped: RST held after the last edge | at most 1 us | 0.391 us |
| CLK stopped: integrators in the last microsecond of the stop | | 0.096 mV |
| CLK restarted: tracking | at most 1% of full scale | 0.234% |
| TEN raised: clocks until the bridge holds TS | at most 3 | 1.72 |
| TEN: integrators in the clock before the release | | 83 mV |
| TEN run: shortest dead time, peak shoot-through | at least 1 ns, at most 100 uA | 1.98 ns, 0.71 uA |
| TEN released: tracking | at most 1% of full scale | 0.376% |
| CLK late: highest output from the end of the ramp to the first edge | at most 120 mV | 0.003 mV |
| CLK late: tracking, worse of the two PVDD runs | at most 1% of full scale | 0.370% |
| PVDD from 1.08 V to 1.32 V: change of output | at most 0.1% of full scale | 0.0078% |

After RST rises the first integrator clears with a time constant of about 0.45 us, as ota1 drives
its outputs against the reset switch, so it holds 83 mV one clock before TEN is released and
0.1 mV after 5 us of stopped CLK. During the supply ramp, before the logic has its supply, both
outputs float up to 0.27 V together (48 mV apart at most, at PVDD = 1.32 V).

The trim takes two runs at code 64 (+1/2 and -1/2 of full scale, at 27 C and 1.2 V). The loop gain
RF x CS1 / Ts is solved from the first integrator's charge balance over the two runs: each plain
average is G x (VREF x D - (CI1/CS1) x dy1 / N), so the difference of the two removes the output offset
and holds for any gain. Because the gain is proportional to RF, which is linear in the code, the code
follows. The target is 1/1.0034 rather than 1, which centres rf_array's drift from 27 C to 0 C
(-0.42%) and to 85 C (+1.10%), so the gain error is the same at both ends of the temperature range. A third run at the trim code, at +1/2 of full scale and the trim conditions, checks the trim
at every corner (`trim_check_err_pct`); at tt the +1/2 DC point is that run. Each averaged output is
the mean over 8 windows of 16 clocks, each corrected by CI1/CS1 times the change of y1 across it,
after 8 clocks of settling. The correction removes the first integrator's charge, and the mean over
neighbouring windows cancels the smaller charge held on the RF arrays' own capacitance (see
`measure/average.py` and its tests). loop_dc also prints the summing nodes' common mode at each input,
its highest and lowest over the windows of the three DC points against ota1's input common-mode range
at the corner (the band around the summing nodes' level where ota1's open-loop DC gain stays at or
above the ota1_gain limit), and rf_array's resistance at codes 0, 5, 54, 119 and 127 at 27 C and 85 C.

Every loop run uses Gear integration at reltol = 1e-4 and no other method, with ngspice's KLU
solver for the circuit matrix (design note on the extracted core's simulation time) at a relative
pivot threshold of 1e-2 (design note on supply pins and on-chip decoupling). A run that stops with
"timestep too small" fails its bench and is not repeated. `make method-check` showed Gear at
reltol = 1e-4 on every loop deck of CI at each corner, on the same decks with 0.1 fF on every node
of one block, and against Gear at reltol = 1e-5 (design note on loop transients stopping), on the
schematic core with the default solver and ideal supplies. It has not been run on the extracted
core with KLU, nor on the decks with supply pins.

A loop run of 32 clocks after the 1.25 us supply ramp took 303 to 421 s of CPU time in the CI run
above, with more runs than cores sharing the machine (9 to 13 s a clock), against 261 to 334 s in
the CI run of 49730b9. The kit's PSP model costs about 10 us a device for each Newton iteration;
the extracted core adds its 542 coupling capacitors and each RF array's drawn pieces to the
schematic's devices. loop_dc runs five loop transients at tt, six at ss_hot and ff_cold (two, then
four in parallel), and three at ss_cold: ss_hot and ss_cold run the same trim decks, so the corner
that reaches them first runs the trim pair and the trim check and the other reads its records.
power runs three at tt.

The planted fault `tests/faults/nov_cross_coupling_lost.patch` removes the cross-coupling of one
half-bridge's driver, and `bridge_nov` must then miss its dead-time row. The planted layout fault
`tests/faults/int1_core_topvia_missing.patch` leaves the TopVia1 out of the MIM top-plate stack in
the layout script, so CI1's top plates no longer reach the summing nodes, and LVS of int1_core must
then fail. The planted circuit fault `tests/faults/int2_ci_size.patch` draws int2's integrating
capacitors at the sampling capacitors' size, so int2 steps by y1 rather than y1/4 a clock; the
model sees it through int2's step in its characterisation, and `model_audio` must then miss the
matched-sides SNDR row.
The planted logic fault `tests/faults/qsum_q_rising_edge.patch` registers Q on the rising CLK edge,
so each register takes the decision before, and `qsum_bench` must then report failures.

## Status

Every row of the specification that is not met, and every part that is not built yet, stands in
`signoff/pending`, which CI prints. The design review table, with the test or run that covers each
finding, is under `doc/`, and the design notes there hold each design failure met so far with its
cause and fix.
