#include <cstdio>
#include <cstdlib>
#include <memory>

#include "Vword_range.h"
#include "verilated.h"

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: %s K EDGES\n", argv[0]);
        return 2;
    }
    const unsigned k_word = std::strtoul(argv[1], nullptr, 10);
    const unsigned long long edges = std::strtoull(argv[2], nullptr, 10);

    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vword_range>(context.get());

    // RESET
    top->clk = 0;
    top->rst_n = 1;
    top->k_word = k_word;
    top->eval();
    top->rst_n = 0;
    top->eval();
    top->rst_n = 1;
    top->eval();

    // RUN
    unsigned long long count = 0;
    for (; count < edges; ++count) {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
    }

    std::printf("lowest = %u\nhighest = %u\nsaturated = %u\nedges = %llu\n", top->lowest,
                top->highest, top->saturations, count);
    top->final();
    return 0;
}
