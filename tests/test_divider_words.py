import re
import subprocess
from pathlib import Path

from benches import divider
from model import mash
from tests.tooling import tool

ROOT = Path(__file__).resolve().parents[1]

BENCH = """\
`timescale 1ns / 1ps
module words_tb;
  logic [1:0] in_bits;
  logic [10:0] out_bits;
  divider_words #(.MODULATOR(MODE), .NINT(10), .K(1027602)) dut (.in_bits(in_bits), .out_bits(out_bits));
  initial begin
    in_bits = 2'b10;
    #0.5 in_bits = 2'b00;
    #0.6 in_bits = 2'b10;
    $display("before n=%0d d=%0d", out_bits[10:6], out_bits[5:0]);
    for (int i = 0; i < 12; i++) begin
      #7 in_bits[0] = 1;
      #0.2 $display("edge %0d at 0.2 n=%0d d=%0d", i, out_bits[10:6], out_bits[5:0]);
      #0.2 $display("edge %0d at 0.4 n=%0d d=%0d", i, out_bits[10:6], out_bits[5:0]);
      #1.0 $display("edge %0d at 1.4 n=%0d d=%0d", i, out_bits[10:6], out_bits[5:0]);
      #1 in_bits[0] = 0;
    end
    $finish;
  end
endmodule
"""


def simulate(folder, mode, program=None):
    (folder / "words_tb.sv").write_text(BENCH.replace("MODE", str(mode)))
    if program:
        (folder / "program.hex").write_text(divider.hex_program(program))
    sources = [str(ROOT / path) for path in divider.LOGIC] + ["words_tb.sv"]
    subprocess.run([tool("iverilog"), "-g2012", "-o", "words_tb", "-s", "words_tb", *sources], cwd=folder,
                   check=True)
    done = subprocess.run([tool("vvp"), "-n", "words_tb"], cwd=folder, capture_output=True, text=True, check=True)
    words = {}
    for line in done.stdout.splitlines():
        found = re.match(r"(before|edge (\d+) at ([0-9.]+)) n=(\d+) d=(\d+)", line)
        if found:
            key = "before" if found.group(1) == "before" else (int(found.group(2)), found.group(3))
            words[key] = (int(found.group(4)), int(found.group(5)))
    return words


def test_program_steps_once_an_edge_after_a_short_or_long_delay(tmp_path):
    program = [(7 + index, 3 * index) for index in range(14)]
    words = simulate(tmp_path, 0, program)
    assert words["before"] == program[0]
    for edge in range(12):
        after = program[edge + 1]
        if edge % 4 < 2:
            assert words[(edge, "0.2")] == program[edge]
            assert words[(edge, "0.4")] == after
        else:
            assert words[(edge, "0.4")] == program[edge]
            assert words[(edge, "1.4")] == after


def test_modulator_words_stay_in_range_and_move(tmp_path):
    words = simulate(tmp_path, 1)
    moduli = {words[(edge, "1.4")][0] for edge in range(12)}
    offsets = {words[(edge, "1.4")][1] for edge in range(12)}
    assert moduli <= set(range(7, 15)) and len(moduli) >= 3
    assert offsets <= set(range(0, 36)) and len(offsets) >= 3


def test_modulator_words_follow_the_contract(tmp_path):
    # The words on the pins after each edge are the fraction path's, n for the
    # cycle after next and D for the next edge, so y and D stay paired.
    words = simulate(tmp_path, 1)
    n_words, d_words = mash.contract_words(10, 1027602, 12)
    assert [words[(edge, "1.4")] for edge in range(12)] == list(zip(n_words.tolist(), d_words.tolist()))
