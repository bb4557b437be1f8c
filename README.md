# Bayfrac

Bayfrac is a fractional-N charge-pump PLL for SKY130 at 1.8 V. From a 50 MHz reference it makes
eight phases, 45 degrees apart, of a 500 to 800 MHz clock for the lanes of a serial receiver. The
loop divides by N = 10.0 to 16.0, with the fraction from a third-order HK-MASH whose accumulators
have the prime modulus 2^20 - 3. A retimer on the ring's own eight phases moves each divider edge
by the modulator's accumulated error, so the PFD sees only a residue below an eighth of a period.

```
ref_clk -> refbuf -> PFD -> pump (6-bit trim) -> filter (R1 C1 C2, R3 C3) -> regulator -> ring (4 stages, 4-bit bank)
                      ^                                                                    |
                      |                                                       8 restorers, lane and tap buffers -> clk_out[7:0]
                      |                                                                    |
                      +---------- retimer (D_k on 8 taps) <---------- divider (2/3 chain) <--+
                                        ^                                  ^
                                        +-------- logic on fb_clk: HK-MASH, requantizer
```

## Results

Figures are from the schematics, with estimated wire loads and no layout. The
figures of the rows come from the benches of `signoff/bayfrac.toml`, run one corner at a time by
`make BENCH CORNER=...` (the loop's rows on this tree),
at tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C); the bench is named beside each. The datasheet (doc/datasheet.rst) has the rest.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| Range, low end | at most 500 MHz | 23.4 to 41.8 MHz | osc bench, three corners, schematic | met |
| Range, high end | at least 800 MHz | 1486 to 2495 MHz | osc bench, three corners, schematic | met |
| Band overlap | at least 25% | 95.6 to 96.2% | osc bench, three corners, schematic | met |
| Lock, typical | at most 3 us | 0.39 us | loop bench settling run, tt, schematic with behavioural oscillator, divider and retimer | met |
| Lock, every corner | at most 3 us | 0.39 (tt), 0.43 (ss), 1.07 us (ff) | loop bench settling run, schematic as above | met |
| Pump up/down match | at most 5% | 2.09 to 2.37% | pump bench, three corners, schematic | met |
| Bias start-up | at most 5 us | 0 us after a 20 us ramp | bias bench, three corners, schematic | met |
| Count over ten cycles on transistors alone | 0 wrong cycles | 0 (tt), 0 (ss), 0 (ff) | loop bench ten-cycle run, schematic, every block in transistors | met |
| Sign of the correction over the same ten cycles | 1 | 1 (tt), 1 (ss), 1 (ff); net charge on the filter +28.5, +40.5, +44.5 fC against a late start | loop bench ten-cycle run, schematic | met |
| Power at 800 MHz | at most 44 mW | 7.60 mW (tt) | loop bench ten-cycle run, schematic | met |
| Divider moduli at 1 GHz | 0 wrong periods | not measured in sign-off | 'make divider' (about five hours of CPU a corner) | open |
| Supply ripple, phase spacing, reference spur, jitter | see the specification | not run | benches not built | open |
| Bandwidth, phase margin, fractional spur, relock, model agreement | see the specification | not run | the loop model is not built | open |
| Logic bench, reset test, flow slack and routing | see the specification | not run | not built | open |

Every open row stands in signoff/pending with its reason.

![Settling run at tt](doc/lock_transient.png)

The settling run at tt (loop bench, schematic blocks with a behavioural oscillator, divider and
retimer): the feedback starts 2.5 ns late and the 16-cycle mean error settles near -8 ps. The
picture is drawn by doc/plots.py from that run's waveforms.

## Running it

Two commands do all the set-up on a fresh machine and run the work, from the repository's root:

| command | what it does |
|---|---|
| `make all` | installs the Python packages, builds the logic, and runs the loop bench at the typical corner |
| `make test` | installs and builds the same, runs the tests (pytest) and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` calls `make test`, which takes about an hour and a half on eight cores, most of it the
ten reference cycles on transistors at each corner. One bench at one corner runs with `make BENCH
CORNER=tt`, where BENCH is one of loop, osc, pump, bias, pfd and hold; the loop bench takes about
an hour. Two targets run for hours and are not part of the sign-off run: divider (the full
divider program at 1 GHz) and whole (0.5 us of the whole loop on transistors). `make plots`
redraws doc/lock_transient.png from the last `make loop`.

The project needs the sign-off tool `signoff`, which judges every row of the specification at
every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

Tools used: ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog 13, Verilator 5, the
SKY130 PDK under $PDK_ROOT, and Python 3 with numpy, scipy, control, matplotlib and pytest.

## Tree

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; pll.spice and divider.spice are parents |
| rtl/ | the logic in SystemVerilog |
| model/ | the Python reference of the modulators |
| benches/ | ngspice decks and the Python that runs and measures them |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests; own inputs in tests/cases/ |
| doc/ | datasheet, design review, design failures, plots |
