// lane_harness: drives rx_datapath (Verilator) from a file of timed events.
//
// Usage: lane_harness STIMULUS OUTPUT [--slip N] [--rst-cycles N] [--roam]
//
// STIMULUS: one event a line, applied in file order with eval() after each
// line; there is no fixed time step. Blank lines and lines starting with '#'
// are skipped. Fields, separated by blanks:
//   t_ps  ph  clk_w  sr  [run  [slip  [reseed]]]
//     t_ps    time in ps, a decimal number with at most 3 digits after the
//             point; never less than the line before (equal is allowed)
//     ph      4 binary digits, ph3 ph2 ph1 ph0
//     clk_w   1 binary digit
//     sr      13 binary digits, sr12 .. sr0 = {roam, hi3..hi0, mid3..mid0, lo3..lo0}
//     run     1 binary digit                 (before the first line that gives it: 1)
//     slip    3 binary digits, slip2..slip0  (before the first line that gives it: --slip N)
//     reseed  1 binary digit                 (before the first line that gives it: 0)
//   A line gives the value of every input it names at that time; an optional
//   field left off keeps its last value. Every change of any input is a line.
//   Edges that happen at one instant (ph0 and clk_w rising together) must be
//   on one line: each line is evaluated on its own, so two lines at one time
//   are two successive events.
//
// Reset: rst_n is low from time 0 (evaluated before the first line) until the
// N-th rising clk_w edge of the stimulus (--rst-cycles N, default 2) has been
// evaluated; it rises right after that edge, at the same time. N = 0 releases
// it before the first line.
//
// OUTPUT: a first line starting with '#' names the columns; then at every
// rising clk_w edge, after eval(), one line
//   t_ps rx_valid rx_word_hex symbols_checked symbol_errors
// with rx_word as 4 hex digits and the counters in decimal. With --roam two
// columns follow: rx_roam as 2 binary digits ([1] [0], [0] older) and
// rx_roam_sym as 1 hex digit.
//
// Exits 0 on success; 2 with a message on stderr for a bad command line, an
// unreadable stimulus, an unwritable output, a malformed line or a time
// going backwards. Deterministic: no randomness, no wall clock.

#include <cerrno>
#include <cinttypes>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vrx_datapath.h"
#include "verilated.h"

namespace {

[[noreturn]] void fail(const std::string& msg) {
    std::fprintf(stderr, "lane_harness: %s\n", msg.c_str());
    std::exit(2);
}

void usage_fail(const std::string& msg) {
    fail(msg + "\nusage: lane_harness STIMULUS OUTPUT [--slip N] [--rst-cycles N] [--roam]");
}

// A non-negative decimal integer for the command line.
long parse_count(const std::string& opt, const char* text, long max) {
    char* end = nullptr;
    errno = 0;
    long v = std::strtol(text, &end, 10);
    if (errno != 0 || end == text || *end != '\0' || v < 0 || v > max)
        usage_fail(opt + " wants an integer 0.." + std::to_string(max) + ", got '" + text + "'");
    return v;
}

// Time in ps with at most 3 decimals, as an integer count of fs.
bool parse_time_fs(const std::string& s, int64_t& fs) {
    if (s.empty()) return false;
    int64_t whole = 0, frac = 0;
    size_t i = 0;
    int digits = 0;
    for (; i < s.size() && s[i] != '.'; ++i) {
        if (s[i] < '0' || s[i] > '9') return false;
        if (whole > (INT64_MAX / 10000)) return false;
        whole = whole * 10 + (s[i] - '0');
        ++digits;
    }
    int fdigits = 0;
    if (i < s.size()) {  // s[i] == '.'
        for (++i; i < s.size(); ++i) {
            if (s[i] < '0' || s[i] > '9' || fdigits == 3) return false;
            frac = frac * 10 + (s[i] - '0');
            ++fdigits;
        }
        if (fdigits == 0) return false;
    }
    if (digits == 0) return false;
    for (int k = fdigits; k < 3; ++k) frac *= 10;
    fs = whole * 1000 + frac;
    return true;
}

std::string format_time(int64_t fs) {
    char buf[64];
    int64_t whole = fs / 1000, frac = fs % 1000;
    if (frac == 0) {
        std::snprintf(buf, sizeof buf, "%" PRId64, whole);
    } else {
        std::snprintf(buf, sizeof buf, "%" PRId64 ".%03" PRId64, whole, frac);
        // trim trailing zeros of the fraction
        size_t n = std::strlen(buf);
        while (buf[n - 1] == '0') buf[--n] = '\0';
    }
    return buf;
}

// A field of exactly `width` binary digits, most significant first.
bool parse_bits(const std::string& s, size_t width, uint32_t& v) {
    if (s.size() != width) return false;
    v = 0;
    for (char c : s) {
        if (c != '0' && c != '1') return false;
        v = (v << 1) | static_cast<uint32_t>(c - '0');
    }
    return true;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> pos;
    long slip0 = 0, rst_cycles = 2;
    bool roam = false;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (a == "--slip" || a == "--rst-cycles") {
            if (i + 1 >= argc) usage_fail(a + " wants a value");
            if (a == "--slip")
                slip0 = parse_count(a, argv[++i], 7);
            else
                rst_cycles = parse_count(a, argv[++i], 1000000);
        } else if (a == "--roam") {
            roam = true;
        } else if (a.size() > 1 && a[0] == '-') {
            usage_fail("unknown option '" + a + "'");
        } else {
            pos.push_back(a);
        }
    }
    if (pos.size() != 2) usage_fail("wants STIMULUS and OUTPUT");

    std::ifstream in(pos[0]);
    if (!in) fail("cannot read stimulus '" + pos[0] + "': " + std::strerror(errno));
    std::FILE* out = std::fopen(pos[1].c_str(), "w");
    if (!out) fail("cannot write output '" + pos[1] + "': " + std::strerror(errno));

    const std::unique_ptr<VerilatedContext> ctx{new VerilatedContext};
    ctx->commandArgs(1, argv);  // the harness's own options are not Verilator's
    const std::unique_ptr<Vrx_datapath> top{new Vrx_datapath{ctx.get()}};

    top->ph = 0;
    top->clk_w = 0;
    top->sr = 0;
    top->run = 1;
    top->slip = static_cast<uint8_t>(slip0);
    top->reseed = 0;
    top->rst_n = 0;
    ctx->time(0);
    top->eval();
    bool in_reset = true;
    if (rst_cycles == 0) {
        top->rst_n = 1;
        top->eval();
        in_reset = false;
    }

    std::fprintf(out, "# t_ps rx_valid rx_word_hex symbols_checked symbol_errors%s\n",
                 roam ? " rx_roam rx_roam_sym_hex" : "");

    std::string line;
    long lineno = 0, rising = 0;
    int64_t last_fs = 0;
    bool have_last = false;
    uint32_t clk_prev = 0;
    while (std::getline(in, line)) {
        ++lineno;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const std::string where = pos[0] + ":" + std::to_string(lineno) + ": ";
        std::istringstream ls(line);
        std::vector<std::string> f;
        std::string tok;
        while (ls >> tok) f.push_back(tok);
        if (f.empty() || f[0][0] == '#') continue;
        if (f.size() < 4 || f.size() > 7)
            fail(where + "wants 4 to 7 fields (t_ps ph clk_w sr [run [slip [reseed]]]), got " +
                 std::to_string(f.size()));
        int64_t t_fs;
        if (!parse_time_fs(f[0], t_fs))
            fail(where + "time '" + f[0] + "' is not a non-negative number of ps with at most 3 decimals");
        if (have_last && t_fs < last_fs)
            fail(where + "time " + f[0] + " ps goes backwards (previous line " +
                 format_time(last_fs) + " ps)");
        uint32_t ph, clk, sr, run = top->run, slip = top->slip, reseed = top->reseed;
        if (!parse_bits(f[1], 4, ph)) fail(where + "ph '" + f[1] + "' is not 4 binary digits");
        if (!parse_bits(f[2], 1, clk)) fail(where + "clk_w '" + f[2] + "' is not 1 binary digit");
        if (!parse_bits(f[3], 13, sr)) fail(where + "sr '" + f[3] + "' is not 13 binary digits");
        if (f.size() > 4 && !parse_bits(f[4], 1, run))
            fail(where + "run '" + f[4] + "' is not 1 binary digit");
        if (f.size() > 5 && !parse_bits(f[5], 3, slip))
            fail(where + "slip '" + f[5] + "' is not 3 binary digits");
        if (f.size() > 6 && !parse_bits(f[6], 1, reseed))
            fail(where + "reseed '" + f[6] + "' is not 1 binary digit");
        last_fs = t_fs;
        have_last = true;

        top->ph = static_cast<uint8_t>(ph);
        top->clk_w = static_cast<uint8_t>(clk);
        top->sr = static_cast<uint16_t>(sr);
        top->run = static_cast<uint8_t>(run);
        top->slip = static_cast<uint8_t>(slip);
        top->reseed = static_cast<uint8_t>(reseed);
        ctx->time(static_cast<uint64_t>(t_fs));
        top->eval();

        if (clk && !clk_prev) {
            ++rising;
            std::fprintf(out, "%s %u %04x %" PRIu32 " %" PRIu32, format_time(t_fs).c_str(),
                         static_cast<unsigned>(top->rx_valid), static_cast<unsigned>(top->rx_word),
                         static_cast<uint32_t>(top->symbols_checked),
                         static_cast<uint32_t>(top->symbol_errors));
            if (roam)
                std::fprintf(out, " %u%u %x", (top->rx_roam >> 1) & 1u, top->rx_roam & 1u,
                             static_cast<unsigned>(top->rx_roam_sym));
            std::fputc('\n', out);
            if (in_reset && rising >= rst_cycles) {
                top->rst_n = 1;
                top->eval();
                in_reset = false;
            }
        }
        clk_prev = clk;
    }
    if (in.bad()) fail("error reading stimulus '" + pos[0] + "'");
    top->final();
    if (std::fclose(out) != 0) fail("error writing output '" + pos[1] + "'");
    return 0;
}
