#include <cstdio>
#include <cstdlib>
#include <memory>

#include "Vword_check.h"
#include "verilated.h"

static long long signed_bits(unsigned long long raw, int bits) {
    raw &= (1ull << bits) - 1;
    return (raw & (1ull << (bits - 1))) ? static_cast<long long>(raw) - (1ll << bits)
                                         : static_cast<long long>(raw);
}

static void report(const Vword_check* top) {
    std::printf("%u %u %u %lld %u %u", top->n, top->d, top->saturated, signed_bits(top->residue, 34),
                top->tap, top->usable);
    for (int i = 0; i < 8; ++i) std::printf(" %lld", signed_bits(top->entry[i], 20));
    std::printf("\n");
}

struct Line {
    unsigned nint, k_word, run, calibration, learn, coarse, late;
};

static bool read_line(Line& line) {
    return std::scanf("%u %u %u %u %u %u %u", &line.nint, &line.k_word, &line.run, &line.calibration,
                      &line.learn, &line.coarse, &line.late) == 7;
}

static void apply(Vword_check* top, const Line& line) {
    top->nint = line.nint;
    top->k_word = line.k_word;
    top->run = line.run;
    top->calibration = line.calibration;
    top->learn = line.learn;
    top->coarse = line.coarse;
    top->late = line.late;
}

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vword_check>(context.get());

    // PRESET
    // The eight table entries at reset, 1/1024 period, come as arguments.
    if (argc != 9) {
        std::fprintf(stderr, "usage: %s E0 .. E7 < stimulus\n", argv[0]);
        return 2;
    }
    unsigned long long packed[2] = {0, 0};
    for (int i = 0; i < 8; ++i) {
        const unsigned long long value = std::strtol(argv[i + 1], nullptr, 10) & 0x3ff;
        const int bit = 10 * i;
        packed[bit / 64] |= value << (bit % 64);
        if (bit % 64 > 54) packed[bit / 64 + 1] |= value >> (64 - bit % 64);
    }
    for (int word = 0; word < 3; ++word)
        top->table_preset[word] = static_cast<unsigned>(packed[word / 2] >> (32 * (word % 2)));

    // RESET
    // Every input line holds NINT, K, run, calibration, learn, coarse and
    // late for one clock, and every output line the words after it.
    Line line{};
    if (!read_line(line)) {
        std::fprintf(stderr, "word_check: no stimulus\n");
        return 2;
    }
    top->clk = 0;
    top->rst_n = 1;
    apply(top.get(), line);
    top->eval();
    top->rst_n = 0;
    top->eval();
    top->rst_n = 1;
    top->eval();
    report(top.get());

    // ONE CLOCK A LINE
    do {
        apply(top.get(), line);
        top->eval();
        top->clk = 1;
        top->eval();
        report(top.get());
        top->clk = 0;
        top->eval();
    } while (read_line(line));

    top->final();
    return 0;
}
