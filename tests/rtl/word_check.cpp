#include <cstdio>
#include <memory>

#include "Vword_check.h"
#include "verilated.h"

static long long signed_34(unsigned long long raw) {
    raw &= (1ull << 34) - 1;
    return (raw & (1ull << 33)) ? static_cast<long long>(raw) - (1ll << 34) : static_cast<long long>(raw);
}

static void report(const Vword_check* top) {
    std::printf("%u %u %u %lld %u %u %lld %u %u %lld\n", top->n, top->d, top->saturated,
                signed_34(top->residue), top->given_d, top->given_saturated,
                signed_34(top->given_residue), top->first_d, top->first_saturated,
                signed_34(top->first_residue));
}

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vword_check>(context.get());

    // RESET
    // Every input line holds NINT, K, the offset and the given y for one
    // clock, and every output line the words after it.
    unsigned nint = 0, k_word = 0;
    int offset = 0, given_y = 0;
    if (std::scanf("%u %u %d %d", &nint, &k_word, &offset, &given_y) != 4) {
        std::fprintf(stderr, "word_check: no stimulus\n");
        return 2;
    }
    top->clk = 0;
    top->rst_n = 1;
    top->nint = nint;
    top->k_word = k_word;
    top->offset = offset & 0x3ff;
    top->given_y = given_y & 0xf;
    top->eval();
    top->rst_n = 0;
    top->eval();
    top->rst_n = 1;
    top->eval();
    report(top.get());

    // ONE CLOCK A LINE
    do {
        top->nint = nint;
        top->k_word = k_word;
        top->offset = offset & 0x3ff;
        top->given_y = given_y & 0xf;
        top->eval();
        top->clk = 1;
        top->eval();
        report(top.get());
        top->clk = 0;
        top->eval();
    } while (std::scanf("%u %u %d %d", &nint, &k_word, &offset, &given_y) == 4);

    top->final();
    return 0;
}
