#include <cstdio>
#include <cstdlib>
#include <memory>

#include "Vcycle_sweep.h"
#include "verilated.h"

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: %s LIMIT\n", argv[0]);
        return 2;
    }
    const unsigned long long limit = std::strtoull(argv[1], nullptr, 10);

    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vcycle_sweep>(context.get());

    // RESET
    top->clk = 0;
    top->rst_n = 1;
    top->eval();
    top->rst_n = 0;
    top->eval();
    top->clk = 1;
    top->eval();
    top->clk = 0;
    top->eval();
    top->rst_n = 1;
    top->eval();

    // RUN UNTIL EVERY WORD HAS CLOSED ITS CYCLE
    unsigned long long clocks = 0;
    while (!top->done && clocks < limit) {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
        ++clocks;
    }

    std::printf("clocks %llu\n", clocks);
    top->final();
    return 0;
}
