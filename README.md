<!-- ======================================================================
     README.md
     Rembric bridge readout IP
     ====================================================================== -->

# Rembric bridge readout

Rembric reads a resistive strain or pressure bridge for a SKY130
microcontroller. The bridge is excited from the chip's own 1.8 V rail. At
start-up the readout cancels up to +/-20 mV of bridge offset by a two-step
calibration, first with a coarse current DAC and then with a
triode-degenerated fine-trim mirror, and then integrates the bridge signal
over a 10 us window for the microcontroller's own ADC.

## 1 Design

Each bridge node drives a folded-cascode op-amp that holds the source of a
pfet_01v8_lvt follower at the node voltage, through an NMOS level shift.
R_gm (res_high_po, five 2.85 um segments, 50 kohm) between the two follower
sources carries I_R = (inp - inn) / R_gm, so the follower drains carry
I0 - I_R and I0 + I_R with I0 = 4 uA. The inn branch enters mirror A, whose
gain k is set by two triode degeneration devices driven from the fine DAC.
The inp branch enters mirror B, which has the same triode devices at the
level of fine code 27.5, and a wide-swing cascoded PMOS mirror turns it
round. The summing node receives

    I_int = (1 - k) I0 - (1 + k) I_R + I_coarse

and a two-stage op-amp integrates it on C_int with a reset switch, so the
gain is G = (1 + k) T / (R_gm C_int) for T = 10 us. The reference currents
are cascoded copies of I_ref = V_div / R_ref with V_div a res_high_po
divider of vdd, so the correction follows the bridge when the supply moves.

C_int is a fixed part of five 0.99 pF cap_mim_m3_1 units and a 6-bit binary
array of 107 fF units. A gain trim, started by gain_start, sets the array
code against the clock. Each of its six decisions steers a copy of I_ref
(I_g) into the summing node for 10 cycles, with iout held on vref, and the
comparator decides whether the ramp has passed a threshold that a second
copy of I_ref drops across R_t, sixteen segments of R_gm in the same array.
The trimmed gain therefore depends on ratios only, and the search keeps the
largest C_int whose ramp still passes the threshold. The gain code reads
out with the offset codes and loads with them. R_gm has a temperature
coefficient and the MIM capacitor has none, so the trim is meant to run at
start-up at the operating temperature.

The coarse DAC steers 127 units of 22.2 nA between the summing node and a
dump node at vref, so no unit is ever switched off. Its lower four bits are
binary and its upper three drive seven thermometer segments of 16 units.
The fine DAC has three binary bits and fifteen thermometer segments of eight
units, and every unit feeds the ladder that sets the two triode gates of
mirror A. The mirrors, their triode devices and cascodes, and the
subtractor (trim_core) are drawn in Magic as common-centroid arrays with a
ring of dummies, and every bench simulates trim_core's extracted netlist.

An auto-zeroed comparator (two preamp stages with output offset storage, a
StrongARM latch and an SR latch) compares vout with the level stored during
reset. The calibration logic (cal_fsm, SystemVerilog) runs a 7-bit binary
search on the coarse code with 4 us windows and the fine code held at 8.
The fine search then moves its trial code up or down by 32, 16, 8, 4, 4, 2,
2, 1 and 1 and takes a last decision between the trial and the code below.
Each fine window holds the code below the trial for its first half, so the
search ends on the nearest code, and the repeated moves undo a wrong
decision in the middle of the search. Each decision resets the integrator
for two cycles, holds the released level for one cycle while auto-zero
ends, integrates and latches, so a calibration takes 196 cycles at 1 MHz
and a gain trim 84. rst_n is asserted asynchronously and released through
two registers on clk. The design constants (hold code, windows, code
widths, fine moves) are in `rtl/rembric_constants.svh`, which the RTL
includes, Python reads and make turns into `build/constants.spice`.

    vdd --bridge--> inp --> op-amp A --> follower A --+-- R_gm --+-- follower B <-- op-amp B <-- inn
    drain A --> mirror B --> PMOS mirror -------------+
    drain B --> trim mirror A (k from fine DAC) ------+--> summing node --> integrator (C_int array) --> vout --> ADC
    coarse DAC (steered, dump to vref) ---------------+         ^                        |
    I_g (gain trim) ------------------------------------------- +                        |
    cal_fsm (SAR) <-- comparator (auto-zero, latch, threshold over R_t) <----------------+

## 2 Results

The table below gives the figures of the readout at the five locked corners
tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, passives high), fast_hot
(ff, 1.95 V, 85 C, passives low), slow_hot (ss, 1.7 V, 85 C, passives high)
and fast_cold (ff, 1.95 V, -40 C, passives low). trim_core is simulated from
its extracted layout and every other block from its schematic, and mismatch
runs use 8 fixed-seed samples at tt unless a count is given. Residuals from
transients are noiseless. Most figures come from the clean-clone CI run of
commit b2fd880 ("CI"). In that run every deck that loads a code before a
calibration read the load's cal_done edge as the calibration's end, so the
calibrate, range, model and drift benches gave no figure and the run ended
SIGNOFF FAIL. Commit e4f5397 mends the decks; the calibration figures below
marked "sim" come from single `signoff sim` runs of the mended or earlier
decks, and the CI of the landing is the first whole run of them.

| Figure | Specification | Result | Where, bench, run |
|---|---|---|---|
| Residual offset, typical | <= 50 uV | 3.50 uV (-20 mV), 0.32 uV (+20 mV) | tt, calibrate, sim |
| Residual offset, new corners | <= 100 uV | 0.24 uV (slow_hot +20 mV), 1.22 uV (fast_cold -20 mV) | calibrate, sim |
| Residual offset, bridge on a 10 ohm rail (project row) | <= 50 uV | 2.38 uV (-20 mV), 3.73 uV (+20 mV) | tt, calibrate, sim |
| Calibration time | <= 200 cycles | 196.3 cycles | tt, slow_hot, fast_cold, calibrate, sim |
| Stored level against the ramp's start (project row) | <= 0.08 mV at vout | 0.0052 mV worst | fast_cold -20 mV, calibrate, sim |
| Trimmed gain over 10 us | 37.5 to 62.5 V/V; project 48.5 to 51.5 | 48.93 (fast_cold) to 49.90 (slow_hot) | gain, CI |
| Trimmed gain, 8 mismatch samples (project row) | 48 to 52 V/V | 48.57 to 50.03 | tt, gain, CI |
| Gain at code 32 (project row at tt, slow_cold, fast_hot) | 37.5 to 62.5 V/V | 47.42 (tt), 37.86 (slow_cold), 61.27 (fast_hot); 35.77 and 64.97 at slow_hot and fast_cold, no row | gain, CI |
| Gain trim cycles / comparator input at the last trim latch | <= 90 / <= 20 mV | 84.3 / 6.38 mV worst (slow_cold) | gain, CI |
| Fine step, input-referred | <= 25 uV | 18.49 uV worst (fast_cold +20 mV) | trim, CI |
| Coarse coverage, smaller direction | >= 20 mV | 33.71 mV worst (slow_hot) | trim, CI |
| Largest coarse step over the fine span (project row) | <= 0.8 | 0.588 worst | dac_steps, CI |
| Nonlinearity over +/-5 mV | <= 1 % FS | 0.0009 % worst | linearity, CI |
| Input noise over the window from 1 mHz, .noise | <= 30 uV rms; target 27 | 25.02 uV worst (slow_hot +20 mV), 22.48 at tt | noise, CI |
| Supply current, bridge excluded | <= 300 uA | 195.4 uA | tt, supply, CI |
| Held residual's move per 10 mV of supply (project row) | <= 10 uV | 13.02 uV worst (slow_cold +20 mV), not met, pending | supply_step, CI |
| Residual after a +/-10 mV supply step (project row) | <= 100 uV | 10.09 uV worst | supply_step, CI |
| Phase margin, transconductor loops | >= 55 deg | 92.7 deg worst | stability, CI |
| Phase margin, integrator integrating / reset (codes 0, 32, 63) | >= 55 deg | 61.1 / 64.6 deg worst (fast_hot) | stability, CI |
| Phase margin, reference loop | >= 55 deg | 61.3 deg worst (fast_hot) | stability, CI |
| Start-up from a 0 V ramp | 0.98 to 1.02 | 1.000 at every corner | startup, CI |
| Model's residual every 0.05 mV, corners and 20 samples (project rows) | <= 100 uV, 50 uV at tt | 12.3 uV worst, no cal_error | model_range, CI |
| Offsets where cal_fsm in Icarus ends on other codes than the model (project row) | 0 | 0 at every corner and sample | model_range, CI |
| Noisy model calibrations above 50 uV (tt) / 100 uV (every corner) | <= 0.3 % | 0.006 % / 0.000 % (0.011 % above 50 uV at slow_hot) | model_shares, CI |
| Logic bench failures / unknown outputs (RTL and gate level) | 0 / 0 | 0 / 0 | logic, CI |
| cal_fsm routing violations, setup and hold slack at slow / fast | 0, >= 0 ns | 0; setup 19.30 / 19.72 ns (the rst_n bound), hold 0.388 / 0.144 ns | flow, CI |
| trim_core DRC and LVS | 0 errors, match | 0 errors, match; 58,211 um2 | signoff/trim_core.toml, CI |

The model's agreement with the transistors, the held-code drift and the
+45 mV range flag were not measured in the CI run for the reason above.
Findings left open are listed in `signoff/pending` with their best figures.
The datasheet is `doc/datasheet.rst`. The corner crossings are recorded in
`doc/crossings.rst`.

## 3 Set-up and use

The project needs the machine's tools on PATH: ngspice 45 (with d_cosim and
Icarus's ivlng library), Icarus Verilog 13, xschem, Magic with the SKY130 kit
under `$PDK_ROOT`, Yosys and OpenROAD with the flow scripts at `$FLOW_HOME`
(for the flow of cal_fsm), KLayout, Python 3 with NumPy, and `signoff`, the sign-off command
of this design environment. `signoff` judges every bench against the
specification's limits, runs DRC and LVS on the drawn trim_core, and its
last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

The main job, a calibration at +20 mV of bridge offset and one measurement at
the typical corner, prints the coarse and fine codes, the residual offset and
the calibration cycles:

    make calibrate

Everything that CI runs (packages, netlists, the layout, unit tests, then
`signoff run` on each configuration in `signoff/`) is one command:

    bash .ci/run

The test command that it calls is `make check`. Longer runs are make
targets outside CI, and their results are recorded in `doc/`:
`make crossings` runs the corner crossings, `make linearity-sweep` the
transient linearity sweep, and `make plots` remakes the datasheet's plots
from a whole `signoff run` (it installs matplotlib into build/venv).
`make logic` and `make flow` run the logic bench and the OpenROAD flow on
their own.

## 4 Ports

The readout's ports are listed below. All digital ports are 1.8 V CMOS
levels.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.95 V at the readout's pins. The bridge is excited from the same rail. |
| inp, inn | input | Bridge outputs, 0.825 to 1.0 V. |
| vref | input | 0.9 V, integrator reset level and steering dump. |
| clk | input | 1 MHz clock. |
| rst_n | input | Reset, active low. Asserted asynchronously, released through two registers on clk. |
| cal_start, gain_start, meas_start | input | Start an offset calibration, a gain trim or one measurement, on the rising edge. A start during a sequence is served when it ends. Start the first sequence no earlier than 50 us after vdd has reached its level: the bias and references settle in that time, and a calibration started earlier can end on wrong codes with cal_error set. |
| code_load, code_in[19:0] | input | Load a stored gain, coarse and fine code instead of trimming and calibrating, on the rising edge. |
| vout | output | Integrator output, for the MCU's ADC. The stability figures hold with the ADC input of 1 pF, and 5 pF through 1 kohm, connected to vout at all times; with 1 pF alone on vout the integrator's margin falls below 55 deg at slow transistors, 1.95 V and 85 C. |
| cal_done | output | Offset calibration finished, or a code loaded. |
| gain_done | output | Gain trim finished, or a code loaded. |
| cal_error | output | An offset flag (coarse or fine code ended at 0 or 127) or a gain flag (gain code ended at 0 or 63). Each flag is cleared only by its own sequence, a code load or reset. The codes are kept. |
| busy | output | A sequence is running. |
| ref_valid | output | vout holds the reset level (one cycle). |
| valid | output | vout holds the end of the window. |
| code_out[19:0] | output | Gain code in bits 19 to 14, coarse code in bits 13 to 7, fine code in bits 6 to 0. |

A measurement holds the reset level for one cycle with ref_valid, integrates
for 10 cycles and holds with valid. The input-referred result is the
difference of the two held levels divided by the gain.

## 5 Verification

Each bench is a plain ngspice deck in `bench/`, or, where a code search or
several simulations are needed, a command in `rembric/` that writes its
decks through signoff's model header and netlist and runs them. The benches
print their figures as `name = value`, and `signoff/rembric.toml` holds them
to the specification's rows, copied from the locked limits, and to the
project's own rows. The measurements written here (residual offset, gain,
supply current, loop gain by double injection, phase margin, window-weighted
noise, nonlinearity, coverage, DAC steps, the model's search and its
parameters, drift, logic and flow figures) have known-answer tests in
`tests/`, and cal_fsm has an Icarus testbench there as well as the logic
bench.

| Bench | What it runs | Figures |
|---|---|---|
| calibrate | Whole readout with cal_fsm in d_cosim, gain code 32 loaded, calibration, two measurements (0 and 1 mV); also with the bridge on the readout's rail (shared, rail_ohm, arm_ohm) | residual_uv, cycles, codes, cal_error, stored_error_mv |
| gain | Whole readout, gain code 32 and mid-scale offset codes loaded, windows at -2 and +2 mV, then a gain trim through cal_fsm and the same windows | gain (trimmed), untrimmed_gain, gain_code, trim_cycles, threshold_input_mv |
| supply | Whole readout, a calibration and then one measurement | idd_ua, idd_calibrate_ua, idd_max_ua |
| supply_step | Calibration at vdd, measurements at vdd - 10 mV and vdd + 10 mV | residual_uv, shift_uv |
| trim | Chain into vref, every fine code at the coarse code for the offset, or the coarse ends | fine_step_uv, coverage_mv |
| linearity | Chain into vref, codes from the search, 11 points over +/-5 mV | nonlinearity_pct |
| noise | .noise of the chain at the searched codes, 1 mHz to 10 MHz, referred by its gain at low frequency, sinc squared window of 10 us, with .noise runs of the integrator op-amp and the comparator added | input_noise_uv, the figures from 0.1 Hz and 1 Hz, the white, flicker, below-1-kHz, op-amp and comparator shares |
| stability | Double injection at each loop's 0 V probe, in place, at the codes found for the offset, and at gain codes 0 and 63 | five phase margins, output margin |
| startup | Supply ramp from 0 V against a run from the operating point | bias_ratio |
| dac_steps | Bias, reference, both DACs and trim_core, coarse steps from bit and segment weights | coarse_over_fine, supply_move_uv |
| model | Decision path (integrator and comparator) and signal chain into a held summing node, the model's search without noise, and one whole-readout calibration at the same corner and offset | error_uv, the model's and the transistors' codes and residuals, the noisy spread |
| model_range | The same block simulations, the model's search every 0.05 mV from -20 to +20 mV, and cal_fsm in Icarus deciding on the same tables at every offset | residual_uv, range_errors, rtl_mismatches |
| model_shares | The same block simulations with the chain's, op-amp's and comparator's noise, 100,000 noisy calibrations with the offset drawn evenly over +/-20 mV (seed fixed) | noisy_share_50uv_pct, noisy_share_100uv_pct |
| drift | Calibration at 27 C, then the code loaded at -40 C and at 85 C | cold_residual_uv, hot_residual_uv |
| logic | Self-checking Icarus bench of cal_fsm around a behavioural readout, with rst_n released at 20 phases of the clock, and the reset test on the RTL and on the synthesised netlist with the kit's cell models | failures, unknown_outputs |
| flow | cal_fsm through the OpenROAD flow on sky130hd, slow and fast corners, 5 % derate | route_violations, setup and hold slack |
| trim_core supply (own configuration) | Extracted trim_core with the fine DAC, supply moved by 10 mV | supply_move_uv |

The noise figure is an estimate from .noise, because ngspice's devices are
silent in transient. It covers the transconductor, the reference, the DACs
and the mirrors, and adds in power the window noise of the integrator
op-amp and of the comparator's preamp from .noise runs of each in place.
Residuals from the transient benches are noiseless. The model's share rows
give the noisy spread, with flicker below 1 kHz drawn once for a
calibration and the reading after it and everything else drawn afresh for
each decision. The band starts at 1 mHz, because the bridge is calibrated once at start-up
and nothing removes flicker between calibration and a reading.

Benches run ngspice without its HSPICE compatibility mode, with the kit's
binning of multi-finger devices kept by `wnflag`, because that mode solves
every DC sweep point from scratch. One whole-readout calibration of 196
cycles then takes 98 to 114 s on one thread (`signoff sim` at tt, slow_hot
and fast_cold, with other runs on the machine). The whole `.ci/run` of the
clean-clone CI run of commit b2c02d3 took 36 minutes on this 8-core machine
and 264 CPU-minutes by its own closing line (the readout's spec check
1966 s, its planted faults 212 s), above the 25 minutes on 8 cores and
120 CPU-minutes that CI must stay within; on 2 cores it would take several
times as long. This is listed in `signoff/pending`. The DC
chain benches take their fine trials by operating point, because at
slow_cold a fine-code DC sweep of the readout core needs gmin stepping at
most points (`doc/design_notes.rst`, 8.1).

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics, netlisted into build/netlist by make; the DAC schematics come from xschem/dac_schematics.py, and integrator_switches and gain_reference from xschem/trim_schematics.py |
| spice/ | Hand-written levels above the leaves (transconductor, dac_reference, integrator, readout) |
| layout/ | Magic script that draws trim_core, and the script that renders doc/trim_core_layout.png |
| rtl/ | cal_fsm, its d_cosim wrapper and the design constants (rembric_constants.svh) |
| bench/ | Sign-off benches and their fixtures; bench/block holds each block's own bench, bench/logic the logic bench and reset test |
| rembric/ | Bench post-processing, the chain, DAC step, drift, logic and flow benches, and the error-and-noise model (model.py) |
| flow/ | OpenROAD flow settings, SDC and slack script of cal_fsm |
| signoff/ | Sign-off configurations, locked limits, the pending list and the crossings |
| tests/ | Unit tests of the measurements and of cal_fsm, cases in tests/cases, planted faults in tests/faults |
| doc/ | Datasheet, design review, design notes, the crossings and linearity-sweep records, the plots and their generator (plots.py) |
