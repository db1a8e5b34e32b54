// ----------------------------------------------------------------------------
// level_ctrl_tb.cpp   Self-checking Verilator bench of the level search
// ----------------------------------------------------------------------------

#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vlevel_ctrl.h"
#include "verilated.h"

// ============================================================================
// Timing
// ============================================================================
// A clock period is split into ticks. The clock changes on ticks 0 and HALF
// of each period and the inputs only between them, so setup and hold are
// never in question. A rising edge opens cycle n at tick n * PERIOD.
constexpr int PERIOD = 40;
constexpr int HALF = PERIOD / 2;
constexpr int LAST_HIGH = HALF - 1;
constexpr int LAST_LOW = PERIOD - 1;
constexpr int SEARCH_CYCLES = 16;
constexpr int LONG_SEARCH_CYCLES = 22;
constexpr int SETTLE_EDGES = 17;
constexpr long NEVER = -1000;
constexpr int REPORTED_MISMATCHES = 10;

// ============================================================================
// Reference model
// ============================================================================
// Written from the search sequence, not from the RTL. Time is counted in half
// periods: a rising edge starts an odd half, a falling edge an even one. A
// rewrite edge at half h drives the rewrite (rr_write, det_clr) through half
// h, the disturb (rr_en) through halves h + 1 and h + 2, and FLIP is sampled
// by the rising edge that starts half h + 4.
class SearchModel {
  public:
    void rising(bool tm, bool flip) {
        ++half_;
        if (!tm) {
            known_ = true;
            searching_ = false;
            rewrite_half_ = NEVER;
        } else if (known_ && !last_edge_tm_) {
            searching_ = true;
            level_ = 7;
            rewrite_half_ = half_;
        } else if (searching_ && half_ == rewrite_half_ + 4) {
            if (flip && level_ > 0) {
                --level_;
                rewrite_half_ = half_;
            } else {
                searching_ = false;
            }
        }
        last_edge_tm_ = tm;
    }

    void falling() { ++half_; }

    // A power-up state is unknown until a rising edge has seen TM low. Any
    // search it holds has ended by rising edge 17, so with TM high from
    // power-up the replica controls must be quiet from then on.
    bool known() const { return known_; }
    bool settled() const { return !known_ && half_ >= 2 * SETTLE_EDGES - 1; }
    bool code_known() const { return level_ >= 0; }
    int level() const { return level_; }
    int code() const { return (1 << level_) - 1; }
    bool searching() const { return searching_; }
    bool rewriting(bool tm) const { return tm && half_ == rewrite_half_; }
    bool disturbing(bool tm) const {
        return tm && (half_ == rewrite_half_ + 1 || half_ == rewrite_half_ + 2);
    }

  private:
    bool known_ = false;
    bool last_edge_tm_ = true;
    bool searching_ = false;
    int level_ = -1;
    long half_ = 0;
    long rewrite_half_ = NEVER;
};

// ============================================================================
// Replica stand-in
// ============================================================================
// Flips at any level above `holds_from`, raising FLIP early in the disturb,
// at its last tick, or at the last tick before the sampling edge; the
// model's det_clr clears it. holds_from = -1 flips at every level, code 0
// included.
enum class FlipTime { early, last_of_disturb, last_before_sample };

struct Replica {
    int holds_from = 7;
    FlipTime time = FlipTime::early;
    bool flipped_this_disturb = false;

    // Returns the new FLIP for a tick between edges
    bool drive(const SearchModel& model, bool tm, int tick, bool flip) {
        if (model.rewriting(tm)) {
            flipped_this_disturb = false;
            return false;
        }
        bool weak = model.code_known() && model.level() > holds_from;
        if (!weak || flipped_this_disturb) return flip;
        // The disturb runs from the falling edge after a rewrite to the next
        // falling edge; the sampling edge follows half a period later.
        bool in_disturb = model.disturbing(tm);
        bool second_half = in_disturb && tick < HALF;
        bool after_disturb = !in_disturb && tick >= HALF && model.searching();
        bool now = false;
        switch (time) {
        case FlipTime::early: now = in_disturb && !second_half && tick == HALF + 3; break;
        case FlipTime::last_of_disturb: now = second_half && tick == LAST_HIGH; break;
        case FlipTime::last_before_sample: now = after_disturb && tick == LAST_LOW; break;
        }
        if (now) {
            flipped_this_disturb = true;
            return true;
        }
        return flip;
    }
};

// ============================================================================
// Harness
// ============================================================================
struct Totals {
    long cases = 0;
    long checks = 0;
    long failures = 0;
};

class Bench {
  public:
    using Drive = std::function<void(Bench&, long cycle, int tick)>;

    Bench(VerilatedContext* context, std::string name, bool tm, bool flip)
        : tm(tm), flip(flip), name_(std::move(name)), dut_(new Vlevel_ctrl{context}) {
        dut_->clk = 0;
        apply();
    }

    ~Bench() { dut_->final(); }

    // Runs until the rising edge of cycle `until`, exclusive
    void run(long until, const Drive& drive) {
        for (; tick_ < until * PERIOD; ++tick_) {
            int t = static_cast<int>(tick_ % PERIOD);
            if (t == 0) {
                dut_->clk = 1;
                dut_->eval();
                model.rising(tm, flip);
            } else if (t == HALF) {
                dut_->clk = 0;
                dut_->eval();
                model.falling();
            } else {
                drive(*this, tick_ / PERIOD, t);
                apply();
            }
            compare();
        }
    }

    long cycle() const { return tick_ / PERIOD; }
    long next_edge() const { return (tick_ + PERIOD - 1) / PERIOD; }
    void add_to(Totals& totals) const {
        ++totals.cases;
        totals.checks += checks_;
        totals.failures += failures_;
        std::printf("case %s checks=%ld failures=%ld\n", name_.c_str(), checks_, failures_);
    }

    SearchModel model;
    Replica replica;
    bool tm;
    bool flip;

  private:
    void apply() {
        dut_->tm = tm;
        dut_->flip = flip;
        dut_->eval();
        compare();
    }

    void check(const char* output, long got, long expected) {
        ++checks_;
        if (got == expected) return;
        if (failures_ < REPORTED_MISMATCHES)
            std::printf("mismatch case=%s cycle=%ld tick=%ld output=%s got=%ld expected=%ld\n",
                        name_.c_str(), cycle(), tick_ % PERIOD, output, got, expected);
        ++failures_;
    }

    void compare() {
        long rr_en = dut_->rr_en, rr_write = dut_->rr_write, det_clr = dut_->det_clr;

        // invariants that hold in any state
        check("det_clr_is_rr_write", det_clr, rr_write);
        check("rr_en_and_rr_write", rr_en && rr_write, 0);
        if (!tm) {
            check("rr_en_tm_low", rr_en, 0);
            check("rr_write_tm_low", rr_write, 0);
            check("det_clr_tm_low", det_clr, 0);
        }

        if (model.settled()) {
            check("rr_en_settled", rr_en, 0);
            check("rr_write_settled", rr_write, 0);
        }
        if (model.known()) {
            check("rr_write", rr_write, model.rewriting(tm));
            check("det_clr", det_clr, model.rewriting(tm));
            check("rr_en", rr_en, model.disturbing(tm));
        }
        if (model.code_known()) check("code", dut_->code, model.code());
    }

    std::string name_;
    std::unique_ptr<Vlevel_ctrl> dut_;
    long tick_ = HALF + 1;
    long checks_ = 0;
    long failures_ = 0;
};

// ============================================================================
// Stimulus helpers
// ============================================================================
// TM rises only while CLK is low, as in the macro benches, which move every
// input just after a falling edge. It may fall at any tick, so the gating of
// the replica controls is checked in both phases.
constexpr int TM_RISE = HALF + 5;

void replica_only(Bench& bench, long, int tick) {
    bench.flip = bench.replica.drive(bench.model, bench.tm, tick, bench.flip);
}

// TM low for `low_edges` rising edges, then high for `high` cycles (the
// datasheet's 16 or more), then low for `after` cycles; the replica answers
// throughout
void search(Bench& bench, int low_edges, long after, long high = SEARCH_CYCLES) {
    long start = bench.next_edge() + low_edges;
    bench.run(start, [&](Bench& b, long cycle, int tick) {
        b.tm = cycle == start - 1 && tick >= TM_RISE;
        replica_only(b, cycle, tick);
    });
    bench.run(start + high, [&](Bench& b, long cycle, int tick) {
        if (cycle == start + high - 1 && tick >= TM_RISE) b.tm = false;
        replica_only(b, cycle, tick);
    });
    bench.run(start + high + after, replica_only);
}

// ============================================================================
// Cases
// ============================================================================
struct Suite {
    VerilatedContext* context;
    std::mt19937 random;
    Totals totals;

    bool coin() { return random() & 1U; }

    // A search that ends at each code, and one that flips at code 0 too
    void every_level(FlipTime time, const char* label, long high) {
        for (int holds_from = 7; holds_from >= -1; --holds_from) {
            std::string name = std::string(label) + "_" +
                               (holds_from < 0 ? std::string("flip_at_0")
                                               : "ends_at_" + std::to_string(holds_from));
            Bench bench(context, name, false, coin());
            bench.replica = {holds_from, time};
            search(bench, 1, 4, high);
            bench.add_to(totals);
        }
    }

    // TM already high at power-up, FLIP random, then the datasheet's search
    void tm_high_at_powerup() {
        for (int cycles : {1, 3, 9, 24}) {
            Bench bench(context, "tm_high_at_powerup_" + std::to_string(cycles), true, coin());
            bench.run(cycles, [&](Bench& b, long, int) {
                if (random() % 7 == 0) b.flip = !b.flip;
            });
            bench.run(cycles + 1, [&](Bench& b, long, int tick) {
                if (tick == HALF + 2) b.tm = false;
            });
            bench.replica = {2, FlipTime::early};
            search(bench, 1, 3);
            bench.add_to(totals);
        }
    }

    // TM seen low by the rising edge of search cycle `edge`, falling either in
    // the high phase before it or in the low phase; then a fresh search
    void tm_dropped() {
        for (int edge = 2; edge <= SEARCH_CYCLES; ++edge) {
            for (bool in_high_phase : {true, false}) {
                std::string name = "tm_dropped_edge_" + std::to_string(edge) +
                                   (in_high_phase ? "_high_phase" : "_low_phase");
                Bench bench(context, name, false, coin());
                bench.replica = {-1, FlipTime::early};
                long start = bench.next_edge() + 1;
                int fall = in_high_phase ? 3 : HALF + 3;
                bench.run(start, [&](Bench& b, long cycle, int tick) {
                    if (cycle == start - 1 && tick >= TM_RISE) b.tm = true;
                    replica_only(b, cycle, tick);
                });
                bench.run(start + edge - 1 + 3, [&](Bench& b, long cycle, int tick) {
                    long offset = cycle - start + 1;
                    if (offset == edge - 1 && tick == fall) b.tm = false;
                    replica_only(b, cycle, tick);
                });
                bench.replica = {4, FlipTime::early};
                search(bench, 1, 3);
                bench.add_to(totals);
            }
        }
    }

    // TM low between two edges: no rising edge sees it, so the search goes on
    void tm_glitch() {
        for (int edge = 2; edge <= 14; edge += 3) {
            Bench bench(context, "tm_glitch_before_edge_" + std::to_string(edge), false, coin());
            bench.replica = {-1, FlipTime::early};
            long start = bench.next_edge() + 1;
            bench.run(start, [&](Bench& b, long cycle, int tick) {
                if (cycle == start - 1 && tick >= TM_RISE) b.tm = true;
                replica_only(b, cycle, tick);
            });
            bench.run(start + SEARCH_CYCLES + 2, [&](Bench& b, long cycle, int tick) {
                long offset = cycle - start + 1;
                if (offset == edge - 1 && tick == 7) b.tm = false;
                if (offset == edge - 1 && tick == LAST_LOW - 2) b.tm = true;
                replica_only(b, cycle, tick);
            });
            bench.add_to(totals);
        }
    }

    // Two searches with TM low for exactly one rising edge between them
    void back_to_back() {
        const int pairs[][2] = {{3, 5}, {-1, 7}, {6, -1}, {0, 0}};
        for (const auto& pair : pairs) {
            std::string name = "back_to_back_" + std::to_string(pair[0]) + "_" +
                               std::to_string(pair[1]);
            Bench bench(context, name, false, coin());
            bench.replica = {pair[0], FlipTime::early};
            search(bench, 1, 0);
            bench.replica = {pair[1], FlipTime::last_before_sample};
            search(bench, 1, 3);
            bench.add_to(totals);
        }
    }

    // FLIP at random ticks, TM mostly high with random drops and glitches
    void random_sequences(int count, long cycles) {
        for (int index = 0; index < count; ++index) {
            Bench bench(context, "random_" + std::to_string(index), coin(), coin());
            bench.run(cycles, [&](Bench& b, long, int tick) {
                if (random() % 12 == 0) b.flip = !b.flip;
                if (b.tm && random() % 400 == 0) b.tm = false;
                if (!b.tm && tick > HALF && random() % 30 == 0) b.tm = true;
            });
            bench.add_to(totals);
        }
    }
};

// ============================================================================
// Entry point
// ============================================================================
// Each case builds a fresh controller, so every case starts from the power-up
// state that +verilator+rand+reset and +verilator+seed give.
int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);

    Suite suite{context.get(), std::mt19937(context->randSeed()), {}};
    suite.every_level(FlipTime::early, "levels", SEARCH_CYCLES);
    suite.every_level(FlipTime::early, "levels_tm_held", LONG_SEARCH_CYCLES);
    suite.every_level(FlipTime::last_of_disturb, "flip_at_disturb_end", LONG_SEARCH_CYCLES);
    suite.every_level(FlipTime::last_before_sample, "flip_before_sample", LONG_SEARCH_CYCLES);
    suite.tm_high_at_powerup();
    suite.tm_dropped();
    suite.tm_glitch();
    suite.back_to_back();
    suite.random_sequences(8, 400);

    std::printf("cases = %ld\n", suite.totals.cases);
    std::printf("checks = %ld\n", suite.totals.checks);
    std::printf("failures = %ld\n", suite.totals.failures);
    return 0;
}
