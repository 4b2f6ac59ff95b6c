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
 (250 MHz)  |      |        |   3-stage ring, PMOS header <- iref                  |--> outbuf --> clk_out (20 fF)
        +-->|      |--+     +------------------------------------------------------+
        |   +------+  | early (latched)   ^ fine[127:0], band[3:0]        | tap
        |             v                   |                               v
        |        +---------------------------+                      div2 --+--> div2 = clk_sd (fout/4)
        |        | integral path (rtl/):     |<-- clk_sd ------------------+
        |        | accumulator, sigma-delta, |<-- clk_fb (fout/N) --+   divcount (/6 to /10)
        |        | thermometer decode        |                      |        |
        |        +---------------------------+                      |        |
        +------------------------------------------------------ fb -+--------+
```

## Results

Figures of the first closed loop. "Schematic" means ngspice on the hand-written transistor netlists
with junction areas and estimated wire loads. Nothing is drawn or extracted yet, and the
phase-domain model is not built, so no figure comes from it. Every other row of the specification is
open and listed in `signoff/pending`. Block figures are in `doc/datasheet.rst`.

| Figure | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Locked at 4.0 GHz, N = 16 | yes | yes | yes | locked | loop bench | schematic |
| Static phase error (mean of the last 20 cycles) | +1.0 ps | +0.05 ps | +2.0 ps | ±20 ps | loop bench | schematic |
| Largest phase error of the last 20 cycles | 3.8 ps | 2.3 ps | 2.7 ps | 25 ps | loop bench | schematic |
| Phase slope over the last 40 cycles | -8.6 ppm | -8.9 ppm | +10.9 ppm | 100 ppm | loop bench | schematic |
| Analog power at 4.0 GHz | 1.57 mW | 1.01 mW | 2.54 mW | 12 mW with the logic, at tt | loop bench | schematic |
| Band and preset fine code for 4.0 GHz | 4, 50.43 | 1, 57.06 | 9, 86.36 | | loop bench, open loop | schematic |

The loop bench's figures come from its runs at each corner under `bash .ci/run` on a clean clone.
Each run starts 100 ps off at gear 1/64 and runs 80 reference cycles of the whole transistor deck.
No random noise is simulated, so nothing here is a jitter figure.

The lock transient at tt (phase error and fine code per reference cycle) is in
`doc/lock_transient.png`, made by `make plots` from the loop bench's own record.

## Blocks

| Block | File | Function |
|---|---|---|
| Ring | `spice/ring.sp` | 3-stage inverter ring, l = 40 nm, PMOS header biased from iref, series switch for standby |
| Proportional units | `spice/prop_bank.sp` | per node an UP and a DN unit of NMOS and PMOS gate capacitors, weights 1, 2, 4, with drivers |
| Fine bank | `spice/fine_bank.sp` | 128 unary units of 1.6 fF and an NMOS switch, line i on node i mod 3 |
| Band bank | `spice/band_bank.sp` | binary units of 29.5 fF times 1, 2, 4, 8 on each node |
| PFD | `spice/pfd.sp` | TSPC tri-state PFD with an arbiter on up and dn, latched until the next reset, giving early |
| Divide-by-2 | `spice/div2.sp` | TSPC toggle stage, used for fout/2 and fout/4 (clk_sd) |
| Counter | `spice/divcount.sp` | TSPC Johnson counter dividing fout/2 by 6 to 10 |
| Current reference | `spice/iref.sp` | beta multiplier with a triode NMOS in place of the resistor, with start-up |
| Output buffer | `spice/outbuf.sp` | tapered inverters into 20 fF, with a tap to the divider |
| DCO, top level | `spice/dco.sp`, `spice/moltick.sp` | the levels above, included by the benches |
| Integral path | `rtl/integral.sv` | early captured on the falling edge of clk_fb, toggle crossing into clk_sd, 7.10 accumulator with gears 1, 1/4, 1/16, 1/64, first-order sigma-delta with one dither bit, thermometer decode |

Behavioural stand-ins with the same ports are in `spice/behavioural/`, and
`benches/loop_behavioural.sp` closes the loop on them with the real integral path through d_cosim.
The design benches of the blocks are in `benches/`.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. Today
  the last line is `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet.
- ngspice 45 with XSPICE and d_cosim, Verilator 5 and Icarus Verilog, and the ASAP7 kit in
  `$PDK_ROOT` (BSIM-CMG compiled for OSDI).
- Python 3.11 with the packages in `requirements.txt` (`doc/plots/requirements.txt` for the plots).

## Use

Two commands do all the set-up. The first runs the main job, the whole transistor loop at the
typical corner, and prints its figures (about 50 minutes of one core):

    make loop

The second runs the tests and the whole sign-off as CI does (52 minutes on the 8-core machine, with at least
three free cores, because the loop bench runs at three corners side by side):

    bash .ci/run

`make test` runs only the unit and logic tests, and `make timing CORNER=ss_hot` times 2 ns of the
whole deck at one corner.

## The loop bench

`python3 -m moltick.loop` is the loop bench, a command bench of `signoff/moltick.toml`. At its
corner it finds, open-loop on the transistors, the band and the accumulator code (fraction included)
for 4.0 GHz. It then runs the whole transistor deck with the integral path through d_cosim, tracking
at gear 1/64 from those codes with the reference 100 ps ahead, for 80 reference cycles. The phase
error is t_fb - t_ref at the PFD inputs. The loop counts as locked when the phase error stays within
±25 ps over the last 20 cycles and the least-squares phase slope over the last 40 cycles is within
100 ppm. It prints `locked`, `phase_error_ps` (the mean of the last 20 cycles) and `power_mw` (the
analog supply over the last 40 cycles), and writes `loop_cycles.csv` in its run folder.

The run time of the whole deck is recorded in `doc/runtime.rst`, design failures in
`doc/failures.rst` and the design review in `doc/design_review.rst`.
