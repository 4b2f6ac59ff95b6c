# moltick

moltick is a ring-oscillator clock multiplier for the SoC clock generator. It locks a 3.0 to 5.0 GHz
clock to a 250 MHz reference (N = 12 to 20 in steps of 2, with 4.0 GHz at N = 16 as the design
point), on ASAP7 LVT FinFETs at 0.7 V ±5% from -40 to 125 °C. It is a pre-layout design on the
kit's predictive models.

The loop has no separate filter. The DCO carries it: the tri-state PFD's UP and DN pulses switch
MOS-gate capacitor units on the three ring nodes for as long as they last (the proportional path),
and an accumulator of early/late decisions drives a unary fine bank of 128 units on the same nodes
(the integral path), so the capacitor array adds the two paths. A 4-bit binary bank sets the band.

```
            +------+ up/dn  +----------------------- dco ---------------------------+
 ref ------>| pfd  |------->| prop_bank (w) | fine_bank 128 | band_bank 4 bit      |
 (250 MHz)  |      |        |   3-stage ring, PMOS header, T-switch <- iref        |--> outbuf --> clk_out (20 fF)
        +-->|      |--+     +------------------------------------------------------+
        |   +------+  | early (latched)   ^ fine[127:0], band[3:0]        | tap
        |             v                   |                               v
        |        +---------------------------+  div_rst_n ------->  div2 --+--> div2 = clk_sd (fout/4)
        |        | logic (rtl/): registers,  |<-- clk_sd ------------------+
        |        | sequencer, band search,   |<-- clk_fb (fout/N) --+   divcount (/6 to /10)
        |        | lock detect, integral     |--- cnt_rst_n --------|------->|
        |        +---------------------------+                      |        |
        |          iref_en, hdr_off, hdr_hold, pfd_en to the blocks |        |
        +------------------------------------------------------ fb -+--------+
```

## Results

"Schematic" means ngspice on the hand-written transistor netlists with junction areas and estimated
wire loads; "model" means the phase-domain model filled from block runs at that corner. Nothing is
drawn or extracted. Every figure comes from the run of `bash .ci/run` on a clean clone of this
release's code (`signoff run signoff/moltick.toml`, 2026-12-21); `doc/datasheet.rst` has the block
figures. Rows not met, and parts not built, are listed in `signoff/pending`.

| Figure | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency, band 15, all fine on | 1.81 GHz | 1.16 GHz | 2.87 GHz | at most 3.0 | osc | schematic |
| Highest frequency, band 0, no fine | 7.57 GHz | 5.95 GHz | 9.32 GHz | at least 5.0 | osc | schematic |
| Overlap of adjacent bands, worst | 47.8% | 47.8% | 47.9% | at least 10% | osc | schematic |
| Fine code at 3.0 and 5.0 GHz, distance from a rail | 32.1% | 33.6% | 37.9% | at least 25% | osc | schematic |
| Miscounts at N = 12 and 20 over the whole span | 0 | 0 | 0 | 0 | div | schematic |
| Locked at 4.0 GHz from 100 ps off | yes | yes, two-run form | yes, two-run form | locked | loop | schematic; settling run behavioural DCO and dividers |
| Static phase error (mean of the last 20 cycles) | +0.49 ps | +0.47 ps | +0.54 ps | ±20 ps | loop (settling run at ss_hot, ff_cold) | schematic |
| Peak-to-peak phase error, last 40 cycles | 5.33 ps | 2.01 ps | 0.82 ps | | loop (settling run at ss_hot, ff_cold) | schematic |
| Analog power at 4.0 GHz | 1.59 mW | 1.07 mW | 2.46 mW | 12 mW with the logic, tt | loop (ten cycles at ss_hot, ff_cold) | schematic |
| Model against transistors on the phase step | 9.7% | 12.0% | 5.3% | at most 20% | loop (ten cycles at ss_hot, ff_cold) | model and schematic |
| Reference spur at the arbiter's balance point | -60.5 dBc | -57.9 dBc | -65.3 dBc | at most -35 | pfd_prop | schematic |
| The same with every wire load doubled | -59.0 dBc | -53.9 dBc | -51.9 dBc | at most -35 | pfd_prop, wire_scale 2 | schematic |
| Static offset from mismatch, 3 sigma over 30 seeds | 2.22 ps | 3.15 ps | 1.86 ps | at most 20 ps | mismatch | schematic |
| The same with every wire load doubled | 2.49 ps | 3.70 ps | 1.88 ps | at most 20 ps | mismatch, wire_scale 2 | schematic |
| Reference spur, worst of the mismatch seeds | -53.6 dBc | -51.3 dBc | -53.3 dBc | at most -35 | mismatch | schematic |
| Bias filter after the fast start, 3 sigma over 30 seeds | 25.0 mV | 26.1 mV | 17.3 mV | | mismatch | schematic |
| Fast start, both phases | 1.33 us | 0.92 us | 1.55 us | 2 us (own row) | startup | schematic |
| Standby power of the analog blocks | 9.2 uW | 14.5 uW | 12.8 uW | 50 uW at tt (stretch) | standby | schematic |
| Ring after wake against its held period | -0.053% | -0.019% | -0.030% | 0.1% (own row) | standby | schematic |
| Loop bandwidth, least and most over N | 5.75 to 8.27 MHz | 5.30 to 7.97 MHz | 6.75 to 8.24 MHz | 3 to 10 MHz | model | model |
| Peaking of the closed loop, worst over N | 1.97 dB | 2.70 dB | 1.19 dB | 3 dB (own row) | model | model |
| Largest tone of the noiseless loop, any offset | -41.3 dBc | -40.3 dBc | -48.5 dBc | | model | model |
| Reference spur, every tone, worst over N | -56.6 dBc | -52.3 dBc | -52.5 dBc | at most -35 | model | model |
| Integral latency, model against logic, worst over N | -0.027 | -0.017 | +0.026 | ±0.1 cycles (own row) | model | model and Verilator |
| Ring white phase noise at 1 MHz | -91.2 dBc/Hz | -91.4 dBc/Hz | -90.1 dBc/Hz | | model | schematic (.noise and ISF) |
| Jitter 10 kHz to 100 MHz, worst over N | 1.46 ps | 1.69 ps | 1.32 ps | 5 ps at tt | model | model, estimate |
| Relock after a 20 °C drift, worst over N | 0.58 us | 0.47 us | 0.74 us | 1 us | model | model |
| Cold start with band search, worst over N | 7.3 us | 7.6 us | 6.9 us | 10 us | model | model |
| Logic bench cases, failed of run | 0 of 26 | | | 0 failed, at least 6 run | logic | Verilator around the model |
| Unknown outputs after reset | 0 | | | 0 | logic | Icarus |

The ring's header takes its bias from the current reference through a filter with a time constant
of 7 to 9 us, so the ring's phase noise is its own. The integral path tracks at 1/1024 of a fine
unit a decision, so the closed loop peaks by under 3 dB (`doc/model.rst`). The loop bandwidth is
the -3 dB point of the closed-loop phase transfer measured on the model's own noise run with both
paths. The proportional gain in lock reaches 1.4 to 2.0 times its mean over the ring cycle at tt
and ff_cold, against the project's 1.2 (`signoff/pending`). No random noise is simulated on
transistors, so no schematic figure is a jitter figure. The limit cycle of the integral path moves
the static phase error by about a picosecond from run to run (`doc/runtime.rst`). The benches merge
the fine units that hold one drive through a run into one unit a ring node, an exact reduction that
cuts a third of the CPU. The lock transient at tt is `doc/lock_transient.png`, the tuning curves
`doc/tuning_curves.png` and the phase noise by source `doc/phase_noise.png`. In standby the header's
gate leaves the filter through a T-switch whose middle node sits on the reference's diode, so the
filter keeps its running value and the ring wakes within 0.07% of its held period. The fast start
leaves the filter up to 26 mV off its running value at 3 sigma of mismatch (`signoff/pending`). The
detector and proportional path's margins at 1x and 2x wire loads are in `doc/wire_loads.rst`, and
the runs at the crossings of the ranges in `doc/crossings.rst`.

## Blocks

| Block | File | Function |
|---|---|---|
| Ring | `spice/ring.sp` | 3-stage inverter ring, l = 40 nm, 650-fin PMOS header biased from iref through a T-switch; standby pulls the header's own gate to vdd, opens both halves of the T-switch and holds its middle node on the reference's diode (hdr_ref), and a shunt stops the ring's supply; a replica of the gate pull-up's leak feeds the filter in standby |
| Proportional units | `spice/prop_bank.sp` | per node an UP and a DN unit of NMOS and PMOS gate capacitors, weights 1, 2, 4, equal units with a trailing-edge stretch on DN |
| Fine bank | `spice/fine_bank.sp` | 128 unary units of 1.6 fF and an NMOS switch, line i on node i mod 3 |
| Band bank | `spice/band_bank.sp` | binary units of 29.5 fF times 1, 2, 4, 8 on each node |
| PFD | `spice/pfd.sp` | TSPC tri-state PFD with an arbiter on up and dn, latched until the next reset, giving early |
| Divide-by-2 | `spice/div2.sp` | TSPC toggle stage, used for fout/2 and fout/4 (clk_sd); both run whenever the ring runs and are held in reset (div_rst_n) in standby |
| Counter | `spice/divcount.sp` | TSPC Johnson counter dividing fout/2 by 6 to 10, with its own reset |
| Current reference | `spice/iref.sp` | beta multiplier with a triode NMOS in place of the resistor, with start-up; its output reaches the header through a filter with a time constant of 7 to 9 us over the corners (two triode NMOS of about 480 kOhm, 12 to 25.5 pF of gate capacitance), and a self-timed fast start in two phases on every rising en: a 16x copy slews the filter, then the bypass holds it on the running branch alone; the diode comes out as hdr_ref |
| Output buffer | `spice/outbuf.sp` | tapered inverters into 20 fF, with a tap to the divider |
| DCO, top level | `spice/dco.sp`, `spice/moltick.sp` | the levels above, included by the benches |

| Logic module | File | Function |
|---|---|---|
| Top | `rtl/moltick_logic.sv` | the modules below; crossings by two-flop synchronisers, the early toggle and Gray counts |
| Registers | `rtl/regs.sv` | APB on clk_ref: CTRL, DIV, BAND, PROP0 to PROP3 (weight by band[3:2], reset 3, 4, 4, 5), STATUS, CODES; PSLVERR on a DIV value above 4 and on writes to STATUS, CODES or unmapped addresses, which change nothing |
| Sequencer | `rtl/sequencer.sv` | OFF, START, SEARCH, ACQUIRE, TRACK, STANDBY, WAKE and FAIL; drives iref_en (low for 32 ns on every entry to START, then a 2 us wait for the fast start), hdr_off, hdr_hold, div_rst_n, cnt_rst_n and pfd_en; a rail or loss of lock before the first lock after a search, or a rail under band_ovr, goes to FAIL |
| Band search | `rtl/band_search.sv` | binary search over 128-cycle counts of clk_fb, then the result and both neighbours; fails when the target lies beyond an end band by more than the fine code left, in counts |
| Lock detector | `rtl/lock_detect.sv` | lock after two 32-cycle windows; loss on a count error, a fine rail or 256 cycles without a change of decision |
| Integral path | `rtl/integral.sv` | 7.10 accumulator with gears 1 to 1/1024, stepped after 8 early toggles (2 on a relock) down to the tracking gear 1/1024, where 32 equal decisions raise it to 1/256; first-order sigma-delta with dither, thermometer decode |

`rtl/moltick_cosim.sv` wraps the integral path for the loop deck's d_cosim. The behavioural DCO and
divider of the loop bench's settling run are in `spice/behavioural/`; the bench builds that deck
and fits them at its corner.

## Model and benches

`moltick/model.py` is the phase-domain model, explained in `doc/model.rst`. The benches are command
benches of `signoff/moltick.toml`; each measures what it needs at its own corner and operating
point.

| Bench | Command | Prints |
|---|---|---|
| osc | `python3 -m moltick.osc` | range, band overlap, rail margin, band step and fine LSB near 4 GHz |
| div | `python3 -m moltick.div` | miscounts at N = 12 and 20 over the ring's span, clk_sd with the counter held |
| pfd_prop | `python3 -m moltick.pfd_prop` | spur, dead zone, reset pulse, zero offset, kick, gain over the ring cycle, shifts, early's settling |
| mismatch | `python3 -m moltick.mismatch` | over 30 fixed seeds: 3 sigma of the arbiter's balance point, the worst spur at it (`--seed N` reruns one seed) |
| startup | `python3 -m moltick.startup` | from a supply ramp and a rising iref_en: the fast start's length, the filter's error from its running value when it ends, the filter's time constant and the ring's frequency error |
| standby | `python3 -m moltick.standby` | standby power of the analog blocks, then from the bias a long standby leaves, the wake through the real sequence: the ring's settled period against its held one and its restart |
| model | `python3 -m moltick.model_bench model` | closed-loop bandwidth and peaking, the largest tone, jitter, spur, relock, cold start and the latency against the logic's, at every N (model, filled from block runs) |
| loop | `python3 -m moltick.model_bench loop` | the transistor loop: lock, phase error, power, and model_error_pct |
| logic | `python3 -m moltick.logic_bench` | the cocotb cases of `tests/cases/logic/` around the model, the reset test, the integral latency |

The loop bench finds, open-loop on the transistors at its corner, the band and accumulator code
(fraction included) for 4.0 GHz. At tt it then runs the whole transistor deck with the integral path
through d_cosim from those codes with the reference 100 ps ahead, for 112 reference cycles at a
7.5 ps step. The integral path starts at gear 1/64 and takes the relock rule, two decision changes a
gear, down to the tracking gear of 1/1024. The phase error is t_fb - t_ref at the PFD inputs. It
counts as locked when the phase error stays within ±25 ps over the last 20 cycles and the
least-squares phase slope over the last 40 cycles is within 100 ppm. It prints the mean of the last
20 cycles and the peak-to-peak error of the last 40 (error_pp40_ps), and writes each cycle's gear to
its record. It then runs the model from the same start with the detector measured at that point,
and prints model_error_pct, the larger of the largest difference over 40 cycles as a share of the
start and the relative difference of the fitted initial decay rates.

At ss_hot and ff_cold the bench takes the specification's two-run form, because CI's CPU budget
has no room for the whole closed loop there (`doc/runtime.rst`). The settling run keeps the
transistor PFD and the logic in d_cosim, with a behavioural DCO and dividers fitted to the bench's
own open-loop and detector runs at the corner. It runs 200 cycles from the reference 100 ps ahead
through every gear to the tracking gear, and is judged locked by the same measure. Ten reference
cycles on the whole transistor deck then start from the settling run's end codes and gear with the
reference 100 ps ahead. They must count 16 ring edges between fb edges and move the error at least
25% toward zero. The model is compared with the transistors on those ten cycles. The bench prints
which run each figure comes from, and `make loop-full CORNER=ss_hot` runs the whole closed loop
there.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. Today
  the last line is `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet.
- ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog, Yosys with read_slang built in,
  and the ASAP7 kit in `$PDK_ROOT` (BSIM-CMG compiled for OSDI).
- Python 3.11 with the packages in `requirements.txt` (cocotb for the logic bench;
  `doc/plots/requirements.txt` for the plots).

## Use

    bash .ci/run

runs the tests and the whole sign-off as CI does. `make test` runs the unit and logic tests,
`make loop CORNER=tt` runs the loop bench at one corner (about 9 minutes of one core at tt),
`make loop-full CORNER=ss_hot` the whole closed loop where the bench takes the two-run form,
`make loop-fine` the loop at a 2.5 ps step (`MOLTICK_STEP_PS=2.5`), `make loop-n12` the loop at
N = 12 with the reference 60 ps behind, with the model's agreement, and `make timing CORNER=tt`
times 2 ns of the whole deck. `make plots` redraws the pictures in `doc/` from the last runs.
Run times are in `doc/runtime.rst`, design failures in `doc/failures.rst` and the design review in
`doc/design_review.rst`.
