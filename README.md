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

RESULTS_TABLE

## Running it

Two commands do all the set-up on a fresh machine and run the work, from the repository's root:

| command | what it does |
|---|---|
| `make all` | installs the Python packages, builds the logic, and runs the loop bench at the typical corner |
| `make test` | installs and builds the same, runs the tests (pytest) and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` calls `make test`. One bench at one corner runs with `make BENCH CORNER=tt`, where BENCH
is one of loop, osc, pump, divider, bias, pfd, hold and whole.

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
