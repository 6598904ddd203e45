// Verilator harness: clocks the model and writes its bits (one byte each) or x (float32)
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>
#include "Vjerk_model.h"
#include "verilated.h"

// commandArgsPlusMatch reuses one buffer, so every match is copied out
static std::string plusarg(const char *name) {
    const char *match = Verilated::commandArgsPlusMatch(name);
    if (!match || !*match) return "";
    return std::string(match + std::strlen(name) + 1);
}

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    std::string count_text = plusarg("samples=");
    std::string path = plusarg("out=");
    std::string mode = plusarg("record=");
    if (count_text.empty() || path.empty()) {
        std::fprintf(stderr, "usage: +samples=N +out=FILE [+record=bits|x] [+PARAM=VALUE ...]\n");
        return 2;
    }
    long count = std::atol(count_text.c_str());
    bool record_x = mode == "x";
    std::FILE *out = std::fopen(path.c_str(), "wb");
    if (!out) {
        std::perror(path.c_str());
        return 2;
    }

    auto top = std::make_unique<Vjerk_model>();
    top->clk = 0;
    top->rst_n = 1;
    top->eval();
    for (long i = 0; i < count; i++) {
        top->clk = 1;
        top->eval();
        if (record_x) {
            float x = static_cast<float>(top->x_vu);
            std::fwrite(&x, sizeof x, 1, out);
        } else {
            unsigned char bit = top->raw_bit;
            std::fputc(bit, out);
        }
        top->clk = 0;
        top->eval();
    }
    top->final();
    return std::fclose(out) == 0 ? 0 : 1;
}
