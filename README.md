# Bayfrac

Bayfrac is a fractional-N charge-pump PLL for SKY130 at 1.8 V. From a 50 MHz reference it makes
eight phases, 45 degrees apart, of a 500 to 800 MHz clock for the lanes of a serial receiver. The
loop divides by N = 10.0 to 16.0, with the fraction from a third-order HK-MASH whose accumulators
have the prime modulus 2^20 - 3. A retimer on the ring's own eight phases moves each divider edge
by the modulator's accumulated error, so the PFD sees only a residue of a few eighths of a period.

```
ref_clk -> refbuf -> PFD -> pump (6-bit trim) -> filter (R1 C1 C2, R3 C3) -> regulator -> ring (4 stages, 4-bit bank)
                      ^                                                                    |
                      |                                                       8 restorers, lane and tap buffers -> clk_out[7:0]
                      |                                                                    |
                      +---------- retimer (D_k on 8 taps) <---------- divider (2/3 chain) <--+
                                        ^                                  ^
   logic on fb_clk: HK-MASH, second HK-MASH requantizer, offset table      |
   logic on ref_clk: registers, sequencer (band search, trim), lock detector and watchdog
```

## Results

Every figure below comes from CI's sign-off run of commit 6844fbb (`make test` on a clean clone)
at tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). Circuit rows come from the
schematics, with estimated wire loads and no layout; model rows come from the loop model with the
corner's measured block parameters. The datasheet (doc/datasheet.rst) gives every row with its run.

| Row | Limit | tt | ss | ff | Run | State |
|---|---|---|---|---|---|---|
| Range, low end | at most 500 MHz | 23.4 | 37.4 | 19.9 MHz | osc bench | met |
| Range, high end | at least 800 MHz | 1722 | 1282 | 2242 MHz | osc bench | met |
| Band overlap | at least 25% | 96.1 | 96.3 | 96.7% | osc bench | met |
| Supply ripple, 20 mV amplitude at 5 MHz, regulator input driven through 2 kOhm from a fixed source, not through the filter | at most 0.1% | 0.041 | 0.079 | 0.028% | ripple bench | met |
| Phase spacing, 16 mismatch samples | at most 8 ps (ss) | | 1.61 to 7.16 ps | | ring bench | met |
| Bandwidth (open-loop unity-gain frequency) after trim, over N | 1.8 to 3.2 MHz | 2.33 | 2.25 | 2.24 MHz | model bench (model) | met |
| Phase margin after trim, over N | at least 55 deg | 63.9 | 59.8 | 64.8 deg | model bench (model) | met |
| Fractional spur | at most -35 dBc | -43.1 | -43.1 | -41.9 dBc | model bench, cold starts of the whole logic (model) | met |
| Reference spur | at most -35 dBc | -68.5 | -72.4 | -65.8 dBc | refspur bench | met |
| Lock from preset, 2.5 ns phase error | at most 3 us | 2.09 | 0.35 | 1.27 us | loop bench, settling run (behavioural oscillator, divider and retimer) | met |
| Count over ten cycles on transistors alone | 0 | 0 | 0 | 0 | loop bench, ten-cycle run | met |
| Sign of the correction over the ten cycles | 1 | 1 | 1 | 1 | same | met |
| Power at 800 MHz | at most 44 mW (tt) | 9.06 mW | | | same | met |
| Model against transistors | at most 20% | 11.6 | 16.4 | 7.2% | loop bench (model and schematic) | met |
| Pump up/down match | at most 5% | 2.09 | 2.11 | 2.37% | pump bench | met |
| Bias start-up | at most 5 us | 0 | 0 | 0 us | bias bench | met |
| Logic outputs unknown after reset | 0 | 0 | | | logic bench (Icarus) | met |
| Logic bench failures around the model | 0 | 0 of 29 cases | | | logic bench (model) | met |
| Divider moduli | 0 wrong periods | 0 | 0 | 0 | divider bench, 1 GHz | met |
| Jitter, flow slack and routing | see the specification | | | | not built | open |
| Fractional spur (stretch) | at most -45 dBc | -43.1 | -43.1 | -41.9 dBc | model bench (model) | missed |
| Relock from N = 10.5 to 15.7 (stretch) | at most 20 us | 15.6 | 15.0 | 13.6 us | model bench (model) | met |

The block budgets are goals in the same run. Met: hold path (at most 25.4 Ohm), PFD reset delay
(323.9 to 342.8 ps), the lanes' shortest high time and the first band count, which reads within
0.023% of its band's own frequency at V_mid with the C1 node held (bandcount bench). Missed and listed: the regulator's
rejection at the top of the window (18.7 dB at ss), the retimer at ss and 1 GHz (3.92 ps of skew,
8 wrong edges), the overspeed sweep at tt and ff (tap 0 stalls below the ring's ceiling) and the
lanes' longest high time (58.1, 64.6 and 54.6% against 53%).

Every row that is missed or open stands in signoff/pending with its reason.

![Settling run at tt](doc/lock_transient.png)

The settling run at tt (loop bench, schematic blocks with a behavioural oscillator, divider and
retimer): the feedback starts 2.5 ns late and the 16-cycle mean error settles within about 10 ps
of zero. The tuning curves of every band at the three corners are in doc/tuning_curves.png.

## Running it

Two commands do all the set-up on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make all` | installs the Python packages into a virtual environment under build/venv (the system Python is left alone, as a Debian python3 requires), builds the logic and runs the loop bench at tt through signoff sim. It prints each simulation as it starts and ends, with its CPU time, then signoff's output, the rows that the bench leaves unmeasured, the loop's figures, the lock transient drawn at build/plots/lock_transient-tt.png and where the runs are. It exits 0 when the bench ran to its end, since signoff judges the rows. The ten cycles on transistors take about half an hour to an hour of CPU. |
| `make test` | installs and builds the same (the logic and both loop models), runs the tests (pytest) and `signoff run` on every configuration in signoff/, twenty runs side by side, and prints signoff/pending. It took 58 minutes on 8 cores for 6844fbb, and 88 for f0a225a (110 for b8f7ab0, before the shorter step at ff and the divider row's looser tolerance). |

`.ci/run` installs make, python3 and python3-venv with apt where they are missing, then calls
`make test`. Every Python step of the Makefile runs in build/venv, and the Makefile puts
build/venv/bin first on PATH for the benches that signoff starts, so `signoff sim` run by hand
needs `export PATH=$PWD/build/venv/bin:$PATH` first. One bench at one corner runs with `make BENCH CORNER=tt`, where
BENCH is one of loop, osc, pump, bias, pfd, hold, logic, retimer and bandcount. `make tuning` runs osc at the three
corners and redraws doc/tuning_curves.png. `make sta` synthesises the logic with yosys and reports
its longest paths at the kit's slow Liberty with OpenSTA. Two targets run for hours and are not part of the
sign-off run: divider (the divider and retimer program at five frequencies, bench divider_program)
and whole (0.5 us of the whole loop on transistors). The divider row's own bench, divider, runs
in every sign-off run, and so does the retimer bench, which takes the program's taps and DR11
words at the frequencies that bound it at each corner.

The project needs the sign-off tool `signoff`, which judges every row of the specification at
every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

Tools used: ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog 13, Verilator 5, Yosys,
the SKY130 PDK under $PDK_ROOT, and Python 3 with numpy, scipy, control, matplotlib and pytest.

## Tree

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; pll.spice and divider.spice are parents |
| rtl/ | the logic in SystemVerilog |
| model/ | the real-number loop model (SystemVerilog), its Python drivers, the loop budget and the modulators' Python reference |
| benches/ | ngspice decks and the Python that runs and measures them |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests; own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, plots |
