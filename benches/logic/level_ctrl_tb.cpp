// ----------------------------------------------------------------------------
// level_ctrl_tb.cpp   Self-checking Verilator bench of the level search
// ----------------------------------------------------------------------------

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vlevel_ctrl.h"
#include "verilated.h"

// The guard band is read from the RTL by the bench script and given here, so
// the model and the controller subtract the same number of steps.
#ifndef GUARD_STEPS
#error "GUARD_STEPS must be defined"
#endif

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
constexpr int SETTLE_LIMIT_EDGE = 15;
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
//
// POR_N low clears everything at once. Its release is counted in rising edges
// that see it high: after the second, the outputs follow the search, and the
// search acts from the third on. tm_hold is the tm of the last acting rising
// edge, taken over at each falling edge. rr_reset is high except while a
// search runs with tm high.
class SearchModel {
  public:
    void power(bool por_n) {
        por_n_ = por_n;
        if (!por_n) {
            release_edges_ = 0;
            armed_ = false;
            searching_ = false;
            level_ = 0;
            rewrite_half_ = NEVER;
            tm_seen_ = false;
            tm_held_ = false;
        }
    }

    void rising(bool tm, bool flip) {
        ++half_;
        bool acting = released();
        if (por_n_ && release_edges_ < 2) ++release_edges_;
        if (!acting) return;

        if (!tm) {
            if (searching_) level_ = 0;
            armed_ = true;
            searching_ = false;
            rewrite_half_ = NEVER;
        } else if (armed_) {
            armed_ = false;
            searching_ = true;
            level_ = 7;
            rewrite_half_ = half_;
        } else if (searching_ && half_ == rewrite_half_ + 4) {
            if (flip && level_ > 0) {
                --level_;
                rewrite_half_ = half_;
            } else {
                searching_ = false;
                if (!flip) level_ = std::max(level_ - GUARD_STEPS, 0);
            }
        }
        tm_seen_ = tm;
    }

    void falling() {
        ++half_;
        if (released()) tm_held_ = tm_seen_;
    }

    bool released() const { return por_n_ && release_edges_ >= 2; }
    int level() const { return level_; }
    int code() const { return released() ? (1 << level_) - 1 : 0; }
    bool searching() const { return searching_; }
    bool rewriting(bool tm) const { return released() && tm && half_ == rewrite_half_; }
    bool disturbing(bool tm) const {
        return released() && tm && (half_ == rewrite_half_ + 1 || half_ == rewrite_half_ + 2);
    }
    bool tm_hold() const { return released() && tm_held_; }
    bool rr_reset(bool tm) const { return !(released() && searching_ && tm); }

  private:
    bool por_n_ = false;
    int release_edges_ = 0;
    bool armed_ = false;
    bool searching_ = false;
    int level_ = 0;
    long half_ = 0;
    long rewrite_half_ = NEVER;
    bool tm_seen_ = false;
    bool tm_held_ = false;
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
        bool weak = model.level() > holds_from;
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

    // Final level of a whole search: the highest level that holds, less the
    // guard band, never below 0
    int final_level() const { return std::max(holds_from - GUARD_STEPS, 0); }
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
        last_code_ = dut_->code;
        last_tm_hold_ = dut_->tm_hold;
        last_rr_reset_ = dut_->rr_reset;
    }

    ~Bench() { dut_->final(); }

    // Runs until the rising edge of cycle `until`, exclusive
    void run(long until, const Drive& drive) {
        for (; tick_ < until * PERIOD; ++tick_) {
            int t = static_cast<int>(tick_ % PERIOD);
            if (t == 0) {
                tm_at_edge_.push_back(tm);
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
            compare(t);
        }
    }

    long cycle() const { return tick_ / PERIOD; }
    long next_edge() const { return (tick_ + PERIOD - 1) / PERIOD; }
    int code() const { return dut_->code; }
    // Rising edge, counted from a search's start edge as 1, of the last change
    // of the code
    long code_change_edge(long start) const { return last_code_change_ - start + 1; }
    int rr_reset() const { return dut_->rr_reset; }
    // Ticks of the last fall and the last rise of rr_reset
    long rr_reset_fall_tick() const { return last_rr_reset_fall_; }
    long rr_reset_rise_tick() const { return last_rr_reset_rise_; }

    void check(const char* output, long got, long expected) {
        ++checks_;
        if (got == expected) return;
        if (failures_ < REPORTED_MISMATCHES)
            std::printf("mismatch case=%s cycle=%ld tick=%ld output=%s got=%ld expected=%ld\n",
                        name_.c_str(), cycle(), tick_ % PERIOD, output, got, expected);
        ++failures_;
    }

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
    bool por_n = false;

  private:
    void apply() {
        dut_->tm = tm;
        dut_->flip = flip;
        dut_->por_n = por_n;
        dut_->eval();
        model.power(por_n);
    }

    void compare(int tick) {
        long rr_en = dut_->rr_en, rr_write = dut_->rr_write, det_clr = dut_->det_clr;
        long tm_hold = dut_->tm_hold, rr_reset = dut_->rr_reset;

        // invariants that hold in any state
        check("det_clr_is_rr_write", det_clr, rr_write);
        check("rr_en_and_rr_write", rr_en && rr_write, 0);
        check("rr_reset_in_disturb_or_rewrite", rr_reset && (rr_en || rr_write), 0);
        if (!tm) {
            check("rr_en_tm_low", rr_en, 0);
            check("rr_write_tm_low", rr_write, 0);
            check("rr_reset_tm_low", rr_reset, 1);
        }
        if (!por_n) {
            check("code_in_reset", dut_->code, 0);
            check("rr_en_in_reset", rr_en, 0);
            check("rr_write_in_reset", rr_write, 0);
            check("tm_hold_in_reset", tm_hold, 0);
            check("rr_reset_in_reset", rr_reset, 1);
        }

        // tm_hold moves at falling edges, or falls with POR_N
        if (tm_hold != last_tm_hold_) {
            bool allowed = tick == HALF || (!por_n && !tm_hold);
            check("tm_hold_off_falling_edge", allowed, 1);
        }
        // In a high phase it is the tm of the rising edge before, from the
        // second rising edge at which the search acts
        if (model.released() && released_edges_ >= 3 && tick < HALF && tm_at_edge_.size() >= 2)
            check("tm_hold_previous_edge", tm_hold, tm_at_edge_[tm_at_edge_.size() - 2]);
        if (tick == 0) released_edges_ = model.released() ? released_edges_ + 1 : 0;
        if (!model.released()) released_edges_ = 0;

        // reference model
        check("rr_write", rr_write, model.rewriting(tm));
        check("rr_en", rr_en, model.disturbing(tm));
        check("tm_hold", tm_hold, model.tm_hold());
        check("rr_reset", rr_reset, model.rr_reset(tm));
        check("code", dut_->code, model.code());

        if (dut_->code != last_code_) last_code_change_ = cycle();
        if (rr_reset && !last_rr_reset_) last_rr_reset_rise_ = tick_;
        if (!rr_reset && last_rr_reset_) last_rr_reset_fall_ = tick_;
        last_code_ = dut_->code;
        last_tm_hold_ = tm_hold;
        last_rr_reset_ = rr_reset;
    }

    std::string name_;
    std::unique_ptr<Vlevel_ctrl> dut_;
    std::vector<bool> tm_at_edge_;
    long tick_ = HALF + 1;
    long checks_ = 0;
    long failures_ = 0;
    long last_code_ = 0;
    long last_code_change_ = 0;
    long last_tm_hold_ = 0;
    long last_rr_reset_ = 0;
    long last_rr_reset_fall_ = NEVER;
    long last_rr_reset_rise_ = NEVER;
    long released_edges_ = 0;
};

// ============================================================================
// Stimulus helpers
// ============================================================================
// TM rises only while CLK is low, as in the macro benches, which move every
// input just after a falling edge. It may fall at any tick, so the gating of
// the replica controls is checked in both phases.
constexpr int TM_RISE = HALF + 5;
constexpr int RELEASE_TICK = HALF + 7;

void replica_only(Bench& bench, long, int tick) {
    bench.flip = bench.replica.drive(bench.model, bench.tm, tick, bench.flip);
}

// POR_N low from power-up through rising edge 1, released at `tick` of cycle
// `cycle`; runs to the first rising edge at which the search may act
void power_up(Bench& bench, int tick = RELEASE_TICK, long cycle = 1) {
    bench.run(cycle + 3, [&](Bench& b, long now, int t) {
        if (now == cycle && t == tick) b.por_n = true;
        replica_only(b, now, t);
    });
}

// TM low for `low_edges` rising edges, then high for `high` cycles (the
// datasheet's 16 or more), then low for `after` cycles; the replica answers
// throughout. Returns the start edge.
long search(Bench& bench, int low_edges, long after, long high = SEARCH_CYCLES) {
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
    return start;
}

// Rising edge, counted from the start edge as 1, that ends a search with TM
// still high: the sample edge after the last level that flips
int end_edge(int holds_from) { return 2 * (7 - std::max(holds_from, 0)) + 3; }

// ============================================================================
// Cases
// ============================================================================
struct Suite {
    VerilatedContext* context;
    std::mt19937 random;
    Totals totals;

    bool coin() { return random() & 1U; }

    // A search that ends at each code, and one that flips at code 0 too; the
    // final code carries the guard band and is in place by edge 15. rr_reset
    // falls at the start edge and rises at the end edge, or with TM if that
    // falls first.
    void every_level(FlipTime time, const char* label, long high) {
        for (int holds_from = 7; holds_from >= -1; --holds_from) {
            std::string name = std::string(label) + "_" +
                               (holds_from < 0 ? std::string("flip_at_0")
                                               : "holds_from_" + std::to_string(holds_from));
            Bench bench(context, name, false, coin());
            power_up(bench);
            bench.replica = {holds_from, time};
            long start = search(bench, 1, 4, high);
            bench.check("final_code", bench.code(), (1 << bench.replica.final_level()) - 1);
            bench.check("settle_edge_within_limit",
                        bench.code_change_edge(start) <= SETTLE_LIMIT_EDGE, 1);
            long tm_fall = (start + high - 1) * PERIOD + TM_RISE;
            long end = (start + end_edge(holds_from) - 1) * PERIOD;
            bench.check("rr_reset_fall_at_start", bench.rr_reset_fall_tick(), start * PERIOD);
            bench.check("rr_reset_rise_at_end", bench.rr_reset_rise_tick(), std::min(end, tm_fall));
            bench.check("rr_reset_after_search", bench.rr_reset(), 1);
            bench.add_to(totals);
        }
    }

    // POR_N released at every tick of a period, TM low or high across the
    // release, then a search
    void release_phase() {
        for (int tick = 1; tick < PERIOD; ++tick) {
            if (tick == HALF) continue;
            for (bool tm : {false, true}) {
                std::string name = "release_tick_" + std::to_string(tick) + (tm ? "_tm_high" : "_tm_low");
                Bench bench(context, name, tm, coin());
                bench.replica = {static_cast<int>(random() % 9) - 1, FlipTime::early};
                power_up(bench, tick);
                search(bench, 2, 3);
                bench.check("final_code", bench.code(), (1 << bench.replica.final_level()) - 1);
                bench.add_to(totals);
            }
        }
    }

    // TM already high at power-up, FLIP random; code 0 and quiet replica
    // controls until TM falls and rises again, then the datasheet's search
    void tm_high_at_powerup() {
        for (int cycles : {1, 3, 9, 24}) {
            Bench bench(context, "tm_high_at_powerup_" + std::to_string(cycles), true, coin());
            power_up(bench);
            long end = bench.next_edge() + cycles;
            bench.run(end, [&](Bench& b, long, int) {
                if (random() % 7 == 0) b.flip = !b.flip;
            });
            bench.check("code_before_tm_toggles", bench.code(), 0);
            bench.run(end + 1, [&](Bench& b, long, int tick) {
                if (tick == HALF + 2) b.tm = false;
            });
            bench.replica = {2, FlipTime::early};
            search(bench, 1, 3);
            bench.check("final_code", bench.code(), (1 << bench.replica.final_level()) - 1);
            bench.add_to(totals);
        }
    }

    // POR_N low during a search, before the rising edge of search cycle
    // `edge`: a glitch inside one phase that no edge sees, or three cycles
    // long. TM stays high through the release, so the code stays 0 until a
    // new search.
    void brown_out() {
        for (int edge = 1; edge <= SEARCH_CYCLES + 1; ++edge) {
            for (bool glitch : {true, false}) {
                std::string name = "brown_out_edge_" + std::to_string(edge) + (glitch ? "_glitch" : "_long");
                Bench bench(context, name, false, coin());
                bench.replica = {static_cast<int>(random() % 9) - 1, FlipTime::early};
                power_up(bench);
                long start = bench.next_edge() + 1;
                long drop = start + edge - 2;
                int fall = glitch ? 4 : HALF + 4;
                long rise_cycle = glitch ? drop : drop + 3;
                int rise = glitch ? 9 : RELEASE_TICK;
                bench.run(rise_cycle + 12, [&](Bench& b, long cycle, int tick) {
                    if (cycle == start - 1 && tick == TM_RISE) b.tm = true;
                    if (cycle == drop && tick == fall) b.por_n = false;
                    if (cycle == rise_cycle && tick == rise) b.por_n = true;
                    replica_only(b, cycle, tick);
                });
                bench.check("code_after_brown_out", bench.code(), 0);
                bench.run(bench.next_edge() + 1, [&](Bench& b, long cycle, int tick) {
                    if (tick == HALF + 2) b.tm = false;
                    replica_only(b, cycle, tick);
                });
                search(bench, 1, 3);
                bench.check("final_code", bench.code(), (1 << bench.replica.final_level()) - 1);
                bench.add_to(totals);
            }
        }
    }

    // TM seen low by the rising edge of search cycle `edge`, falling either in
    // the high phase before it or in the low phase; then a fresh search. A
    // replica that flips at every level keeps the search running to edge 17,
    // so every fall returns code 0; one that holds from level 3 ends the
    // search at edge 11 and later falls keep its code. rr_reset rises with a
    // fall that ends the search, and at the end edge otherwise.
    void tm_dropped() {
        for (int holds_from : {-1, 3}) {
            for (int edge = 2; edge <= SEARCH_CYCLES; ++edge) {
                for (bool in_high_phase : {true, false}) {
                    std::string name = "tm_dropped_holds_from_" + std::to_string(holds_from) +
                                       "_edge_" + std::to_string(edge) +
                                       (in_high_phase ? "_high_phase" : "_low_phase");
                    Bench bench(context, name, false, coin());
                    power_up(bench);
                    bench.replica = {holds_from, FlipTime::early};
                    long start = bench.next_edge() + 1;
                    int fall = in_high_phase ? 3 : HALF + 3;
                    bench.run(start, [&](Bench& b, long cycle, int tick) {
                        if (cycle == start - 1 && tick >= TM_RISE) b.tm = true;
                        replica_only(b, cycle, tick);
                    });
                    bench.run(start + edge, [&](Bench& b, long cycle, int tick) {
                        long offset = cycle - start + 1;
                        if (offset == edge - 1 && tick == fall) b.tm = false;
                        replica_only(b, cycle, tick);
                    });
                    // search over only if its last sample edge came before
                    int last = end_edge(holds_from);
                    int expected = holds_from >= 0 && edge > last
                                       ? (1 << bench.replica.final_level()) - 1 : 0;
                    bench.check("code_after_tm_fall", bench.code(), expected);
                    long tm_fall = (start + edge - 2) * PERIOD + fall;
                    long rise = edge > last ? (start + last - 1) * PERIOD : tm_fall;
                    bench.check("rr_reset_rise_after_tm_fall", bench.rr_reset_rise_tick(), rise);
                    bench.check("rr_reset_after_tm_fall", bench.rr_reset(), 1);
                    bench.run(start + edge + 2, replica_only);
                    bench.replica = {4, FlipTime::early};
                    search(bench, 1, 3);
                    bench.check("final_code", bench.code(), (1 << bench.replica.final_level()) - 1);
                    bench.add_to(totals);
                }
            }
        }
    }

    // TM low between two edges: no rising edge sees it, so the search goes on
    void tm_glitch() {
        for (int edge = 2; edge <= 14; edge += 3) {
            Bench bench(context, "tm_glitch_before_edge_" + std::to_string(edge), false, coin());
            power_up(bench);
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

    // TM pulses of one to four cycles, falling at several ticks: tm_hold
    // spans the first edge that sees TM low and the high phase after it
    void tm_hold_pulses() {
        for (int cycles = 1; cycles <= 4; ++cycles) {
            for (int fall : {2, LAST_HIGH, HALF + 1, LAST_LOW}) {
                std::string name = "tm_hold_pulse_" + std::to_string(cycles) + "_fall_tick_" +
                                   std::to_string(fall);
                Bench bench(context, name, false, coin());
                power_up(bench);
                bench.replica = {-1, FlipTime::early};
                long rise = bench.next_edge() + 1;
                long fall_cycle = rise + cycles - 1;
                bench.run(fall_cycle + 4, [&](Bench& b, long cycle, int tick) {
                    if (cycle == rise - 1 && tick == TM_RISE) b.tm = true;
                    if (cycle == fall_cycle && tick == fall) b.tm = false;
                    replica_only(b, cycle, tick);
                });
                bench.add_to(totals);
            }
        }
    }

    // Two searches with TM low for exactly one rising edge between them
    void back_to_back() {
        const int pairs[][2] = {{3, 5}, {-1, 7}, {6, -1}, {0, 0}};
        for (const auto& pair : pairs) {
            std::string name = "back_to_back_" + std::to_string(pair[0]) + "_" +
                               std::to_string(pair[1]);
            Bench bench(context, name, false, coin());
            power_up(bench);
            bench.replica = {pair[0], FlipTime::early};
            search(bench, 1, 0);
            bench.replica = {pair[1], FlipTime::last_before_sample};
            search(bench, 1, 3);
            bench.check("final_code", bench.code(), (1 << bench.replica.final_level()) - 1);
            bench.add_to(totals);
        }
    }

    // FLIP at random ticks, TM mostly high with random drops and glitches,
    // POR_N dropped now and then. The first release waits for a rising edge,
    // since a simulator that starts with POR_N low may see no edge on it.
    void random_sequences(int count, long cycles) {
        for (int index = 0; index < count; ++index) {
            Bench bench(context, "random_" + std::to_string(index), coin(), coin());
            bench.run(cycles, [&](Bench& b, long cycle, int tick) {
                if (random() % 12 == 0) b.flip = !b.flip;
                if (b.tm && random() % 400 == 0) b.tm = false;
                if (!b.tm && tick > HALF && random() % 30 == 0) b.tm = true;
                if (b.por_n && random() % 6000 == 0) b.por_n = false;
                if (!b.por_n && cycle > 0 && random() % 60 == 0) b.por_n = true;
            });
            bench.add_to(totals);
        }
    }
};

// ============================================================================
// Entry point
// ============================================================================
// Each case builds a fresh controller, so every case starts from the power-up
// state that +verilator+rand+reset and +verilator+seed give, with POR_N low.
int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);

    Suite suite{context.get(), std::mt19937(context->randSeed()), {}};
    suite.every_level(FlipTime::early, "levels", SEARCH_CYCLES);
    suite.every_level(FlipTime::early, "levels_tm_held", LONG_SEARCH_CYCLES);
    suite.every_level(FlipTime::last_of_disturb, "flip_at_disturb_end", LONG_SEARCH_CYCLES);
    suite.every_level(FlipTime::last_before_sample, "flip_before_sample", LONG_SEARCH_CYCLES);
    suite.release_phase();
    suite.tm_high_at_powerup();
    suite.brown_out();
    suite.tm_dropped();
    suite.tm_glitch();
    suite.tm_hold_pulses();
    suite.back_to_back();
    suite.random_sequences(8, 400);

    std::printf("cases = %ld\n", suite.totals.cases);
    std::printf("checks = %ld\n", suite.totals.checks);
    std::printf("failures = %ld\n", suite.totals.failures);
    return 0;
}
