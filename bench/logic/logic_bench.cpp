// ----------------------------------------------------------------------------
// logic_bench.cpp: self-checking logic bench around the loop model
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "loop_model.h"
#include "verilated.h"

namespace {

// ============================================================================
// Settings
// ============================================================================
constexpr double LOCK_LIMIT   = 30e-6;
constexpr double TIE_BAND     = 10e6;
constexpr double MEAN_LIMIT   = 0.01;
constexpr int    WINDOW       = 64;
constexpr int    FILTER       = 16;
constexpr double HOLD         = 2e-6;
constexpr int    LOCKED_RUN   = 1000;
constexpr uint32_t LOL_STICKY = 1u << 3;

// A slip this many cycles short of a whole number of windows after lock puts
// the extra edge about 3.5 cycles before a count window closes. The design's
// loop wins the extra cycle back within a few tens of cycles, so a slip early
// in a window is undone before the window closes and no count sees it.
constexpr int    SLIP_LEAD    = 7;

struct Ratio { int n_int; uint32_t fraction; };
constexpr Ratio N_26_0  = {26, 0};
constexpr Ratio N_26_67 = {26, 11184811};
constexpr Ratio N_27_33 = {27, 5536481};

int failures = 0;

// ============================================================================
// Checks
// ============================================================================
class Case {
public:
    explicit Case(std::string name) : name(std::move(name)) {}

    void check(const char* what, bool good) {
        if (!good) {
            failed += failed.empty() ? what : std::string(", ") + what;
            ++failures;
        }
    }

    // A premise that the design's loop no longer meets: printed as a miss, and
    // listed in lanepll/logic.py, but not counted as a failure of the logic
    void listed(const char* what, bool good) {
        if (!good) missed += missed.empty() ? what : std::string(", ") + what;
    }

    void note(const char* format, double value) {
        char text[96];
        std::snprintf(text, sizeof text, format, value);
        notes += notes.empty() ? text : std::string(", ") + text;
    }

    ~Case() {
        std::string verdict = !failed.empty() ? "FAIL [" + failed + "]"
                            : !missed.empty() ? "MISS [" + missed + "]"
                            :                   "pass";
        std::printf("case %-22s %s %s\n", name.c_str(), verdict.c_str(), notes.c_str());
        std::fflush(stdout);
    }

private:
    std::string name;
    std::string failed;
    std::string missed;
    std::string notes;
};

double target(const Ratio& n) { return ratio(n.n_int, n.fraction) * F_REF; }

bool band_expected(const Loop& loop, int band, double frequency) {
    const Vco& vco = loop.setup.vco;
    int nearest = vco.nearest(frequency);
    if (band == nearest) return true;
    if (std::abs(band - nearest) != 1) return false;
    double middle = 0.5 * (vco.centre[band] + vco.centre[nearest]);
    return std::fabs(frequency - middle) < TIE_BAND;
}

// Loads a ratio while the bias starts, so the first search already uses it
void program(Loop& loop, const Ratio& n) {
    loop.write(N_INT_SHADOW, n.n_int);
    loop.write(FRACTION_SHADOW, n.fraction);
    loop.write(COMMIT, 1);
}

void shadow(Loop& loop, const Ratio& n) {
    loop.write(N_INT_SHADOW, n.n_int);
    loop.write(FRACTION_SHADOW, n.fraction);
}

int state(Loop& loop) { return (loop.read(STATUS) >> 8) & 7; }
int tries(Loop& loop) { return (loop.read(STATUS) >> 11) & 3; }
bool sticky(Loop& loop) { return loop.read(STATUS) & LOL_STICKY; }

bool run_to_lock(Loop& loop, double limit) {
    while (!loop.dut->lock && loop.now() < limit) loop.run_cycles(1);
    return loop.dut->lock;
}

// Mean modulus over a stretch of locked cycles
double locked_mean(Loop& loop, double span) {
    loop.clear_modulus_mean();
    loop.run_until(loop.now() + span);
    return loop.modulus_mean();
}

// ============================================================================
// Cold starts
// ============================================================================
void cold_start(const char* name, const Ratio& n) {
    Case result(name);
    Setup setup;
    Loop loop(setup);
    double start = loop.now();
    if (n.fraction != N_26_67.fraction || n.n_int != N_26_67.n_int) program(loop, n);

    bool locked = run_to_lock(loop, start + 2 * LOCK_LIMIT);
    double lock_time = loop.first_lock - start;
    int band = loop.dut->band;
    double mean = locked_mean(loop, 10e-6);

    result.check("lock", locked && lock_time <= LOCK_LIMIT);
    result.check("band", band_expected(loop, band, target(n)));
    result.check("cal_fail", loop.cal_fail_edges == 0);
    result.check("lol", loop.lol_edges == 0);
    result.check("held", loop.dut->lock && loop.lock_edges == 1);
    result.check("modulus", std::fabs(mean - ratio(n.n_int, n.fraction)) < MEAN_LIMIT && loop.bad_moduli == 0);
    result.check("pump code", loop.unpowered == 0);
    result.check("sticky", !sticky(loop));
    result.note("lock %.2f us", locked ? lock_time * 1e6 : -1.0);
    result.note("band %.0f", band);
    result.note("expected %.0f", loop.setup.vco.nearest(target(n)));
    result.note("mean modulus %.4f", mean);
    result.note(loop.last_outside >= 0.0 ? "vtune last outside the window %.2f us after closure"
                                          : "vtune inside the window from closure",
                (loop.last_outside - loop.closure_time) * 1e6);
    result.note("lock %.2f us after closure", locked ? (loop.first_lock - loop.closure_time) * 1e6 : -1.0);
}

// ============================================================================
// Calibration that can't succeed
// ============================================================================
// Every band sits 200 MHz below the target: each search ends at code 0
// beyond the band's reach, and the third failed search stops the sequencer.
void range_miss() {
    Case result("range_miss");
    Setup setup;
    setup.vco.top = target(N_26_67) - 200e6;
    Loop loop(setup);

    loop.run_until(loop.now() + 70e-6);
    double failed_at = loop.cal_fail_time;
    long changes = loop.output_changes;
    loop.run_until(loop.now() + 50e-6);

    result.check("cal_fail", loop.dut->cal_fail && failed_at > 0.0 && failed_at < 65e-6);
    result.check("tries", tries(loop) == 3 && loop.cal_fail_edges == 1);
    result.check("stopped", state(loop) == STATE_STOP && !loop.dut->pump_en && loop.dut->p == 15);
    result.check("held", loop.output_changes == changes);
    result.check("band", loop.dut->band == 0);
    result.check("no lock", loop.lock_edges == 0 && loop.closure_time < 0.0);
    result.note("cal_fail at %.2f us", failed_at > 0.0 ? failed_at * 1e6 : -1.0);
    result.note("tries %.0f", tries(loop));
}

// The oscillator starts 300 MHz high and settles with a 6 us time constant, as
// a varactor bias that is still charging would make it. The target lies 25 MHz
// under band 15's settled vmid frequency, so the first search counts band 15
// beyond its end tolerance and fails, and the second one, settled, succeeds.
void search_retry() {
    Case result("search_retry");
    Setup setup;
    setup.vco.build();
    setup.vco.top += target(N_26_0) + 25e6 - setup.vco.centre[15];
    setup.settle_shift = 300e6;
    setup.settle_tau = 6e-6;
    Loop loop(setup);
    program(loop, N_26_0);

    double retry = -1.0;
    loop.each_cycle = [&](Loop& l) {
        if (retry < 0.0 && tries(l) == 2) retry = l.now();
    };
    bool locked = run_to_lock(loop, 3 * LOCK_LIMIT);
    loop.each_cycle = nullptr;
    int tried = tries(loop);
    loop.run_until(loop.now() + 5e-6);

    result.check("retry", retry > 0.0 && retry < 20e-6 && tried == 2);
    result.check("lock", locked && loop.first_lock < 2 * LOCK_LIMIT);
    result.check("band", loop.dut->band == 15);
    result.check("cal_fail", loop.cal_fail_edges == 0);
    result.check("lol", loop.lol_edges == 0 && loop.lock_edges == 1);
    result.check("pump code", loop.unpowered == 0);
    result.note("second search at %.2f us", retry > 0.0 ? retry * 1e6 : -1.0);
    double since = retry - loop.bias_start();
    result.note("shift then %.1f MHz", retry > 0.0 ? setup.settle_shift * std::exp(-since / setup.settle_tau) / 1e6 : -1.0);
    result.note("lock %.2f us", locked ? loop.first_lock * 1e6 : -1.0);
    result.note("band %.0f", loop.dut->band);
    result.note("tries %.0f", tried);
}

// The pump is wired with the wrong sign, so vtune runs to a rail and the
// loop never locks: three tries, then cal_fail and a stop.
void lock_impossible() {
    Case result("lock_impossible");
    Setup setup;
    setup.reversed = true;
    Loop loop(setup);

    loop.run_until(loop.now() + 120e-6);
    double failed_at = loop.cal_fail_time;
    long changes = loop.output_changes;
    loop.run_until(loop.now() + 30e-6);

    result.check("cal_fail", loop.dut->cal_fail && failed_at > 0.0);
    result.check("tries", tries(loop) == 3);
    result.check("stopped", state(loop) == STATE_STOP && !loop.dut->pump_en && loop.dut->preset);
    result.check("held", loop.output_changes == changes);
    result.check("no lock", loop.lock_edges == 0);
    result.note("cal_fail at %.2f us", failed_at > 0.0 ? failed_at * 1e6 : -1.0);
    result.note("tries %.0f", tries(loop));
}

// The up path of the pump is dead, so the down path's offset sink takes vtune
// to the low rail and every try times out.
//
// With the pump's output open, vtune stays where the preset left it and the
// oscillator near the band's vmid frequency, a few tenths of a percent from
// the target. The lock detector then sees four equal windows now and then, and
// the try must still time out.
void dead_pump(const char* name, bool open) {
    Case result(name);
    Setup setup;
    setup.up_dead = !open;
    setup.pump_open = open;
    Loop loop(setup);

    double lock_start = -1.0;
    double longest_lock = 0.0;
    loop.each_cycle = [&](Loop& l) {
        if (l.dut->lock && lock_start < 0.0) lock_start = l.now();
        if (!l.dut->lock && lock_start >= 0.0) {
            longest_lock = std::max(longest_lock, l.now() - lock_start);
            lock_start = -1.0;
        }
    };
    loop.run_until(loop.now() + 150e-6);
    double failed_at = loop.cal_fail_time;
    long changes = loop.output_changes;
    loop.run_until(loop.now() + 30e-6);

    result.check("cal_fail", loop.dut->cal_fail && failed_at > 0.0);
    result.check("tries", tries(loop) == 3);
    result.check("stopped", state(loop) == STATE_STOP && !loop.dut->pump_en && loop.dut->preset);
    result.check("held", loop.output_changes == changes);
    if (open) result.check("premise", loop.lock_edges > 0);
    result.note("cal_fail at %.2f us", failed_at > 0.0 ? failed_at * 1e6 : -1.0);
    result.note("lock flagged %.0f times", loop.lock_edges);
    if (loop.lock_edges > 0) result.note("longest %.2f us", longest_lock * 1e6);
}

// ============================================================================
// Commits
// ============================================================================
void commit_in_search() {
    Case result("commit_in_search");
    Setup setup;
    Loop loop(setup);

    loop.run_until(8e-6);
    bool searching = state(loop) == STATE_SEARCH;
    shadow(loop, N_26_0);
    loop.run_until(12e-6);
    bool unchanged = loop.read(COMMIT) == (uint32_t)N_26_67.n_int && loop.read(FRACTION_ACTIVE) == N_26_67.fraction
                  && state(loop) == STATE_SEARCH && tries(loop) == 1;

    loop.write(COMMIT, 1);
    double commit_time = loop.now();
    loop.run_cycles(2);
    bool restarted = state(loop) == STATE_SEARCH && loop.dut->preset && loop.dut->band == 8;
    bool loaded = loop.read(COMMIT) == (uint32_t)N_26_0.n_int && loop.read(FRACTION_ACTIVE) == N_26_0.fraction;

    bool locked = run_to_lock(loop, commit_time + 2 * LOCK_LIMIT);
    double lock_time = loop.first_lock - commit_time;
    double mean = locked_mean(loop, 5e-6);

    result.check("searching", searching);
    result.check("shadow only", unchanged);
    result.check("restart", restarted);
    result.check("loaded", loaded);
    result.check("lock", locked && lock_time <= LOCK_LIMIT);
    result.check("band", band_expected(loop, loop.dut->band, target(N_26_0)));
    result.check("modulus", std::fabs(mean - 26.0) < MEAN_LIMIT);
    result.note("lock %.2f us after commit", locked ? lock_time * 1e6 : -1.0);
    result.note("band %.0f", loop.dut->band);
    result.note("mean modulus %.4f", mean);
}

void commit_in_lock() {
    Case result("commit_in_lock");
    Setup setup;
    Loop loop(setup);

    bool first = run_to_lock(loop, 2 * LOCK_LIMIT);
    loop.run_until(loop.now() + 2e-6);
    shadow(loop, N_27_33);
    double before = locked_mean(loop, 5e-6);
    bool kept = loop.dut->lock && loop.lol_edges == 0 && loop.lock_edges == 1;

    loop.write(COMMIT, 1);
    double commit_time = loop.now();
    loop.run_cycles(3);
    bool cleared = !loop.dut->lock && !loop.dut->lol && state(loop) == STATE_SEARCH && loop.dut->p == 15
                && !loop.dut->pump_en;

    loop.first_lock = -1.0;
    bool locked = run_to_lock(loop, commit_time + 2 * LOCK_LIMIT);
    double lock_time = loop.first_lock - commit_time;
    double after = locked_mean(loop, 5e-6);

    result.check("first lock", first);
    result.check("shadow only", kept && std::fabs(before - ratio(26, N_26_67.fraction)) < MEAN_LIMIT);
    result.check("cleared", cleared);
    result.check("lock", locked && lock_time <= LOCK_LIMIT);
    result.check("band", band_expected(loop, loop.dut->band, target(N_27_33)));
    result.check("modulus", std::fabs(after - ratio(27, N_27_33.fraction)) < MEAN_LIMIT);
    result.check("lol", loop.lol_edges == 0);
    result.note("mean before commit %.4f", before);
    result.note("lock %.2f us after commit", locked ? lock_time * 1e6 : -1.0);
    result.note("band %.0f", loop.dut->band);
    result.note("mean after %.4f", after);
}

// ============================================================================
// End-code calibration
// ============================================================================
// The target lies 25 MHz beyond the end band's vmid frequency, inside its
// reach, so the search ends at the end code and the loop must close.
void end_code(const char* name, const Ratio& n, int end) {
    Case result(name);
    Setup setup;
    setup.vco.build();
    double beyond = end == 0 ? 25e6 : -25e6;
    setup.vco.top += target(n) - beyond - setup.vco.centre[end];
    Loop loop(setup);
    if (n.fraction != N_26_67.fraction || n.n_int != N_26_67.n_int) program(loop, n);

    bool locked = run_to_lock(loop, 2 * LOCK_LIMIT);
    loop.run_until(loop.now() + 5e-6);

    result.check("lock", locked && loop.first_lock <= LOCK_LIMIT);
    result.check("band", loop.dut->band == end);
    result.check("cal_fail", loop.cal_fail_edges == 0);
    result.check("window", loop.vtune() > VLO && loop.vtune() < VHI);
    result.note("lock %.2f us", locked ? loop.first_lock * 1e6 : -1.0);
    result.note("band %.0f", loop.dut->band);
    result.note("vtune %.3f V", loop.vtune());
}

// ============================================================================
// End-code lock detection
// ============================================================================
// Locked in band 1 at 4.1 GHz, the oscillator drifts down at 30 MHz/us, so
// band 0 runs out about 1.6 us after the tracker steps onto it. vtune is then
// above vhi for longer than the filter inside the hold-off, which must not
// flag a loss. Exactly one loss must follow once the hold-off and the filter
// have passed. A slower drift lets the loop pull vtune inside within 3 samples
// of the step, which leaves the end-code filter untested.
void end_code_lock_detector() {
    Case result("end_code_lockdet");
    Setup setup;
    setup.vco.build();
    setup.vco.top += target(N_27_33) - 12.5e6 - setup.vco.centre[1];
    setup.drift_start = 32e-6;
    setup.drift = -30e6 / 1e-6;
    Loop loop(setup);
    program(loop, N_27_33);

    long above_after_step = 0;
    long step_run = 0;
    long longest_step_run = 0;
    double step_time = -1.0;
    double lol_time = -1.0;
    long high_run = 0;
    long high_run_at_lol = 0;
    loop.each_cycle = [&](Loop& l) {
        bool high = l.dut->above_hi;
        high_run = high ? high_run + 1 : 0;
        if (step_time < 0.0 && !l.steps.empty() && l.steps.back().to == 0) step_time = l.now();
        if (step_time >= 0.0 && l.now() - step_time < HOLD) {
            step_run = high ? step_run + 1 : 0;
            longest_step_run = std::max(longest_step_run, step_run);
            if (high) ++above_after_step;
        }
        if (l.dut->lol && lol_time < 0.0) {
            lol_time = l.now();
            high_run_at_lol = high_run;
        }
    };

    bool locked = run_to_lock(loop, 2 * LOCK_LIMIT);
    int start_band = loop.dut->band;
    loop.run_until(setup.drift_start + 30e-6);
    while (lol_time < 0.0 && loop.now() < setup.drift_start + 60e-6) loop.run_cycles(1);
    loop.run_until(loop.now() + 3e-6);

    result.check("lock", locked && start_band == 1);
    result.check("step onto 0", step_time > 0.0);
    result.check("premise", above_after_step > 0);
    result.check("no early lol", lol_time < 0.0 || lol_time - step_time > HOLD);
    result.check("one lol", loop.lol_edges == 1);
    result.check("filter", high_run_at_lol >= FILTER);
    result.note("vtune above vhi for %.0f samples after the step", above_after_step);
    result.note("longest run %.0f", longest_step_run);
    result.note("lol %.2f us after the step", lol_time >= 0.0 && step_time >= 0.0 ? (lol_time - step_time) * 1e6 : -1.0);
    result.note("above vhi for %.0f samples at lol", high_run_at_lol);
}

// ============================================================================
// Handover above vhi
// ============================================================================
// The oscillator drops by a step at loop closure, so the band chosen at vmid
// needs vtune 20 mV above vhi. The tracker, active from closure, must move
// the bank and the loop lock.
void handover_above_vhi() {
    Case result("handover_above_vhi");
    Setup setup;
    setup.vco.build();
    int chosen = setup.vco.nearest(target(N_26_67));
    setup.closure_step = target(N_26_67) - setup.vco.frequency(chosen, VHI + 0.02);
    Loop loop(setup);

    bool locked = run_to_lock(loop, 2 * LOCK_LIMIT);
    loop.run_until(loop.now() + 3e-6);

    result.check("lock", locked && loop.first_lock <= LOCK_LIMIT);
    result.check("step", loop.steps.size() == 1 && loop.steps[0].from == chosen && loop.steps[0].to == chosen - 1);
    result.check("cal_fail", loop.cal_fail_edges == 0);
    result.check("lol", loop.lol_edges == 0);
    result.note("lock %.2f us", locked ? loop.first_lock * 1e6 : -1.0);
    result.note("closure step %.1f MHz", setup.closure_step / 1e6);
    result.note("band %.0f", loop.dut->band);
}

// ============================================================================
// Overshoot after a bank step
// ============================================================================
// The design review's case of 30 % overlap and Kvco 40 % low, with opposed
// comparator offsets of 3 sigma (6.4 mV at vhi, 4.7 mV at vlo). The tracker
// steps from band 4 to band 3, the deepest overshoot of bands 2 to 13, and
// must not step back. The premise needs vtune below the offset vlo threshold
// for the filter's length inside the hold-off. On the design's loop the
// overshoot stops at least 13 mV short of it at every drift and band tried,
// so the case fails on its premise and stays in as a listed miss.
void overshoot() {
    Case result("overshoot");
    Setup setup;
    setup.vco.overlap = 0.30;
    setup.vco.kvco = 0.6 * KVCO;
    setup.vco.build();
    setup.vco.top += target(N_26_67) - setup.vco.centre[4];
    setup.drawn = false;
    setup.hi_offset = -3 * 0.0064;
    setup.lo_offset = 3 * 0.0047;
    setup.drift_start = 32e-6;
    setup.drift = -1.5e6 / 1e-6;
    Loop loop(setup);

    long low_run = 0;
    long longest_low = 0;
    double lowest = INFINITY;
    double first_step = -1.0;
    loop.each_cycle = [&](Loop& l) {
        if (first_step < 0.0 && !l.steps.empty()) first_step = l.now();
        low_run = l.dut->above_lo ? 0 : low_run + 1;
        if (first_step >= 0.0 && l.now() - first_step < HOLD) {
            longest_low = std::max(longest_low, low_run);
            lowest = std::min(lowest, l.vtune());
        }
    };

    bool locked = run_to_lock(loop, 2 * LOCK_LIMIT);
    loop.run_until(setup.drift_start + 20e-6);

    bool monotonic = true;
    for (const auto& step : loop.steps) monotonic = monotonic && step.to == step.from - 1;
    result.check("lock", locked);
    result.check("stepped", !loop.steps.empty());
    result.listed("premise", longest_low >= FILTER);
    result.check("monotonic", monotonic);
    result.check("lol", loop.lol_edges == 0 && loop.dut->lock);
    result.note("below vlo for %.0f samples after the step", longest_low);
    if (std::isfinite(lowest)) result.note("lowest vtune %.3f V", lowest);
    result.note("threshold %.3f V", VLO + setup.lo_offset);
    result.note("steps %.0f", loop.steps.size());
}

// ============================================================================
// Locked windows and a forced slip
// ============================================================================
// The pump's offset sink holds the divider edges about 0.7 ns behind the
// compared reference edge. A detector offset of -700 ps cancels that lag, so
// the edges straddle the compared edge, where a window bounded on it would
// miscount.
void locked_windows(double offset) {
    char name[40];
    std::snprintf(name, sizeof name, "locked_windows_%+.0fps", offset * 1e12);
    Case result(name);
    Setup setup;
    setup.pfd_offset = offset;
    Loop loop(setup);

    bool locked = run_to_lock(loop, 2 * LOCK_LIMIT);
    loop.run_until(loop.now() + 3e-6);
    loop.clear_edges();
    long lol_before = loop.lol_edges;
    loop.run_cycles((long)LOCKED_RUN * WINDOW);

    double spread = loop.edge_late - loop.edge_early;
    result.check("lock", locked);
    result.check("no lol", loop.lol_edges == lol_before && loop.lol_edges == 0);
    result.check("held", loop.dut->lock && loop.lock_edges == 1);
    result.check("premise", spread > 0.3e-9);
    result.note("%.0f windows", LOCKED_RUN);
    if (std::isfinite(spread)) {
        result.note("edges %+.3f", loop.edge_early * 1e9);
        result.note("to %+.3f ns from the reference", loop.edge_late * 1e9);
    }
}

// The slip comes 100 windows after lock, once lock has held longer than a lock
// time-out, so the loop must relock without a new search.
void forced_slip() {
    Case result("forced_slip");
    Setup setup;
    Loop loop(setup);

    bool locked = run_to_lock(loop, 2 * LOCK_LIMIT);
    loop.run_cycles(101 * WINDOW - SLIP_LEAD);
    loop.run_until(loop.now() + 0.4 * T_REF);
    double slip = loop.now();
    loop.force_slip();

    long searching = 0;
    double relock = -1.0;
    loop.each_cycle = [&](Loop& l) {
        if (l.dut->preset) ++searching;
        if (relock < 0.0 && l.lock_edges == 2) relock = l.now();
    };
    loop.run_cycles(200 * WINDOW);

    result.check("lock", locked);
    result.check("one lol", loop.lol_edges == 1);
    result.check("relock", loop.dut->lock && !loop.dut->lol && relock > 0.0);
    result.check("no search", searching == 0);
    result.note("lol edges %.0f", loop.lol_edges);
    result.note("relock %.2f us after the slip", relock > 0.0 ? (relock - slip) * 1e6 : -1.0);
    result.note("bank steps %.0f", loop.steps.size());
}

// The sticky bit must hold a loss through the relock, ignore a write of 0,
// clear on a write of 1 to STATUS[3] and stay clear through later writes in
// lock.
void lol_sticky() {
    Case result("lol_sticky");
    Setup setup;
    Loop loop(setup);

    bool locked = run_to_lock(loop, 2 * LOCK_LIMIT);
    loop.run_cycles(101 * WINDOW - SLIP_LEAD);
    bool clear_in_lock = !sticky(loop);
    loop.run_until(loop.now() + 0.4 * T_REF);
    loop.force_slip();

    // STATUS[3] is registered from the sequencer's loss, one cycle after lol.
    double slip = loop.now();
    while (loop.lol_edges == 0 && loop.now() < slip + 5e-6) loop.run_cycles(1);
    loop.run_cycles(1);
    bool set_on_loss = sticky(loop);
    while (loop.lock_edges < 2 && loop.now() < slip + 20e-6) loop.run_cycles(1);
    double relock = loop.now() - slip;
    loop.run_cycles(10 * WINDOW);
    bool kept = loop.dut->lock && !loop.dut->lol && sticky(loop);

    loop.write(STATUS, ~LOL_STICKY & 0xffffff);
    bool ignored = sticky(loop);
    loop.write(STATUS, LOL_STICKY);
    bool cleared = !sticky(loop);

    long losses = loop.lol_edges;
    loop.write(STATUS, LOL_STICKY);
    loop.write(CONTROL, 0x03);
    loop.write(N_INT_SHADOW, 26);
    loop.run_cycles(50 * WINDOW);
    bool stays = !sticky(loop) && loop.lol_edges == losses && loop.dut->lock;

    result.check("lock", locked);
    result.check("clear in lock", clear_in_lock);
    result.check("set on loss", set_on_loss);
    result.check("kept after relock", kept);
    result.check("write of 0", ignored);
    result.check("cleared", cleared);
    result.check("stays clear", stays);
    result.note("lol edges %.0f", loop.lol_edges);
    result.note("relock %.2f us after the slip", relock * 1e6);
}

// ============================================================================
// Registers and band override
// ============================================================================
uint32_t icp_field(int band) { return band < 8 ? band & 7 : (15 - band) & 7; }

void registers() {
    Case result("registers");
    Setup setup;
    setup.pump_table = false;
    Loop loop(setup);
    constexpr uint32_t ALL_FOUR = 0x924924;

    bool reset_values = loop.read(N_INT_SHADOW) == 26 && loop.read(FRACTION_SHADOW) == N_26_67.fraction
                     && loop.read(COMMIT) == 26 && loop.read(FRACTION_ACTIVE) == N_26_67.fraction
                     && loop.read(CONTROL) == 0x03 && loop.read(ICP_LOW) == ALL_FOUR
                     && loop.read(ICP_HIGH) == ALL_FOUR && loop.dut->icp == 4 && !sticky(loop);

    // Band mapping of the pump table, with the sequencer held in reset and
    // each band put out by the override
    uint32_t low = 0, high = 0;
    for (int band = 0; band < 8; ++band) low |= icp_field(band) << (3 * band);
    for (int band = 8; band < 16; ++band) high |= icp_field(band) << (3 * (band - 8));
    loop.write(ICP_LOW, low);
    loop.write(ICP_HIGH, high);
    bool readback = loop.read(ICP_LOW) == low && loop.read(ICP_HIGH) == high;
    long wrong_mapping = 0;
    for (int band = 0; band < 16; ++band) {
        loop.write(CONTROL, 0x04 | (band << 4));
        if (loop.dut->band != band || loop.dut->icp != icp_field(band)) ++wrong_mapping;
    }

    // The rule's table, as a product writes it, then a start
    uint32_t rule_low, rule_high;
    rule_table(loop.setup.vco, rule_low, rule_high);
    loop.write(ICP_LOW, rule_low);
    loop.write(ICP_HIGH, rule_high);
    long wrong_code = 0;
    loop.each_cycle = [&](Loop& l) {
        int band = l.dut->band;
        uint32_t field = ((band < 8 ? rule_low : rule_high) >> (3 * (band & 7))) & 7;
        if (l.dut->icp != field || (int)field != rule_code(l.setup.vco.gain(band))) ++wrong_code;
    };
    loop.write(CONTROL, 0x03);
    double start = loop.now();
    loop.first_lock = -1.0;
    bool locked = run_to_lock(loop, start + 2 * LOCK_LIMIT);
    uint32_t status = loop.read(STATUS);
    bool status_good = (status & 15) == 1 && ((status >> 4) & 15) == loop.dut->band
                    && ((status >> 8) & 7) == STATE_TRACK && ((status >> 11) & 3) == 1 && (status >> 13) == 0;

    loop.write(CONTROL, 0x02);
    loop.run_cycles(2);
    bool stopped = !loop.dut->bias_en && !loop.dut->pump_en && !loop.dut->lock && state(loop) == 0;
    loop.write(CONTROL, 0x03);
    double restart = loop.now();
    loop.first_lock = -1.0;
    bool relocked = run_to_lock(loop, restart + 2 * LOCK_LIMIT);

    result.check("reset values", reset_values);
    result.check("readback", readback);
    result.check("icp mapping", wrong_mapping == 0);
    result.check("icp table", wrong_code == 0);
    result.check("lock", locked && loop.unpowered == 0);
    result.check("status", status_good);
    result.check("disable", stopped);
    result.check("enable", relocked && loop.first_lock - restart <= LOCK_LIMIT);
    result.note("state %.0f in lock", (status >> 8) & 7);
    result.note("pump code %.0f", loop.dut->icp);
    result.note("relock %.2f us after enable", relocked ? (loop.first_lock - restart) * 1e6 : -1.0);
}

// The override skips the search and the tracker, so the loop closes on the
// written band right after the bias start.
void band_override() {
    Case result("band_override");
    Setup setup;
    Loop loop(setup);
    int band = loop.setup.vco.nearest(target(N_26_67));
    loop.write(CONTROL, 0x07 | (band << 4));

    long other_band = 0;
    long searching = 0;
    loop.each_cycle = [&](Loop& l) {
        if (l.dut->bias_en && l.dut->band != band) ++other_band;
        if (state(l) == STATE_SEARCH) ++searching;
    };
    bool locked = run_to_lock(loop, 2 * LOCK_LIMIT);
    loop.run_until(loop.now() + 5e-6);

    result.check("lock", locked && loop.first_lock < 10e-6);
    result.check("band", other_band == 0 && loop.steps.empty());
    result.check("no search", searching == 0);
    result.note("lock %.2f us", locked ? loop.first_lock * 1e6 : -1.0);
    result.note("band %.0f", loop.dut->band);
}

}  // namespace

// ============================================================================
// Run
// ============================================================================
int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    cold_start("cold_26.0", N_26_0);
    cold_start("cold_26.667", N_26_67);
    cold_start("cold_27.33", N_27_33);
    range_miss();
    search_retry();
    lock_impossible();
    dead_pump("pump_up_dead", false);
    dead_pump("pump_open", true);
    commit_in_search();
    commit_in_lock();
    end_code("end_code_3.9GHz", N_26_0, 15);
    end_code("end_code_4.1GHz", N_27_33, 0);
    end_code_lock_detector();
    handover_above_vhi();
    overshoot();
    for (double offset : {-700e-12, -200e-12, -100e-12, 0.0, 100e-12, 200e-12}) locked_windows(offset);
    forced_slip();
    lol_sticky();
    registers();
    band_override();

    std::printf("failures = %d\n", failures);
    return 0;
}
