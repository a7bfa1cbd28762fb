// ----------------------------------------------------------------------------
// loop_model.cpp: behavioural loop around the logic top
// ----------------------------------------------------------------------------
#include "loop_model.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "verilated.h"

namespace {
constexpr double NEVER = std::numeric_limits<double>::infinity();
}

// ============================================================================
// Oscillator
// ============================================================================
void Vco::build() {
    std::mt19937 generator(seed);
    std::uniform_real_distribution<double> unit(-1.0, 1.0);
    double nominal = (1.0 - overlap) * kvco * (VHI - VLO);
    centre.assign(16, top);
    for (int band = 1; band < 16; ++band)
        centre[band] = centre[band - 1] - nominal * (1.0 + spread * unit(generator));
}

double Vco::frequency(int band, double vtune) const {
    double offset = vtune - VMID;
    return centre[band] + kvco * offset + curvature * offset * offset;
}

// Chord from vlo to vhi, as the model's pump table takes it
double Vco::gain(int band) const {
    return (frequency(band, VHI) - frequency(band, VLO)) / (VHI - VLO);
}

int Vco::nearest(double target) const {
    int best = 0;
    for (int band = 1; band < 16; ++band)
        if (std::fabs(centre[band] - target) < std::fabs(centre[best] - target)) best = band;
    return best;
}

int rule_code(double kvco) {
    int index = 0;
    while (index < RULE_BOUNDS && kvco > RULE_KVCO[index]) ++index;
    return RULE_CODE[index];
}

void rule_table(const Vco& vco, uint32_t& low, uint32_t& high) {
    low = high = 0;
    for (int band = 0; band < 16; ++band) {
        uint32_t code = rule_code(vco.gain(band));
        if (band < 8) low |= code << (3 * band);
        else high |= code << (3 * (band - 8));
    }
}

double ratio(int n_int, uint32_t fraction) {
    return n_int + fraction / 16777216.0;
}

// ============================================================================
// Loop
// ============================================================================
Loop::Loop(const Setup& chosen) : dut(new Vlanepll_logic), setup(chosen) {
    setup.vco.build();

    // Comparator offsets from a fixed seed, a new one for each loop in the
    // order the cases run, unless the case sets them
    static unsigned next_seed = 1;
    std::mt19937 generator(next_seed++);
    std::normal_distribution<double> offset(0.0, OFFSET_SIGMA);
    if (setup.drawn) {
        setup.hi_offset = offset(generator);
        setup.lo_offset = offset(generator);
    }
    next_rise = in_force;
    next_fall = NEVER;

    dut->ref_clk   = 0;
    dut->div_clk   = 0;
    dut->reset_n   = 0;
    dut->above_hi  = 0;
    dut->above_lo  = 1;
    dut->reg_addr  = STATUS;
    dut->reg_wdata = 0;
    dut->reg_we    = 0;
    dut->eval();

    // Reset over four reference cycles, released away from any edge, then
    // four more for the reset synchronisers before the bus is used
    run_cycles(4);
    dut->reset_n = 1;
    dut->eval();
    run_cycles(4);

    if (setup.pump_table) {
        uint32_t low, high;
        rule_table(setup.vco, low, high);
        write(ICP_LOW, low);
        write(ICP_HIGH, high);
    }
}

Loop::~Loop() { dut->final(); }

void Loop::run_until(double time) {
    while (now() < time) run_cycles(1);
}

// ----------------------------------------------------------------------------
// One reference period
// ----------------------------------------------------------------------------
void Loop::run_cycles(long cycles) {
    for (long count = 0; count < cycles; ++count) {
        double start = cycle * T_REF;
        double pfd   = setup.pfd_offset >= 0.0 ? start + setup.pfd_offset : start + T_REF + setup.pfd_offset;
        struct Event { double time; int kind; };
        Event events[3] = {{start, 0}, {pfd, 1}, {start + T_REF / 2, 2}};
        std::stable_sort(events, events + 3, [](const Event& a, const Event& b) { return a.time < b.time; });

        for (const Event& event : events) {
            advance(event.time);
            if (event.kind == 0) reference_rise();
            else if (event.kind == 1) pfd_reference();
            else reference_fall();
        }
        advance(start + T_REF);
        ++cycle;
    }
}

void Loop::write(int addr, uint32_t data) {
    write_pending = true;
    write_addr    = addr;
    write_data    = data;
    run_cycles(1);
}

uint32_t Loop::read(int addr) {
    dut->reg_addr = addr;
    dut->eval();
    uint32_t value = dut->reg_rdata;
    dut->reg_addr = STATUS;
    dut->eval();
    return value;
}

// The divider gains one whole cycle on the reference: one extra edge, with
// the following edges left where they were.
void Loop::force_slip() {
    bool level = dut->div_clk;
    dut->div_clk = !level;
    dut->eval();
    dut->div_clk = level;
    dut->eval();
    if (level) {
        dut->div_clk = 0;
        dut->eval();
        dut->div_clk = 1;
        dut->eval();
    }
    down = true;
    if (up) up = down = false;
}

// ----------------------------------------------------------------------------
// Analog time
// ----------------------------------------------------------------------------
void Loop::advance(double until) {
    while (t < until) {
        double span = std::min(SUBSTEP, until - t);
        double frequency = 0.0;
        if (bias_time >= 0.0 && t >= bias_time + VCO_START) {
            frequency = setup.vco.frequency(dut->band, v_tune) + shift;
            if (setup.drift != 0.0 && t > setup.drift_start) frequency += setup.drift * (t - setup.drift_start);
            if (setup.settle_shift != 0.0) frequency += setup.settle_shift * std::exp(-(t - bias_time) / setup.settle_tau);
            frequency = std::max(frequency, 1e9);
        }

        double threshold = std::min(next_rise, next_fall);
        if (frequency > 0.0 && phase + frequency * span >= threshold) {
            analog(std::max(0.0, (threshold - phase) / frequency), frequency);
            phase = threshold;
            if (threshold == next_rise) divider_rise(t);
            else {
                next_fall    = NEVER;
                dut->div_clk = 0;
                dut->eval();
            }
            continue;
        }
        analog(span, frequency);
    }
}

void Loop::analog(double span, double frequency) {
    phase += frequency * span;

    // The offset sink follows the code and draws while the pump is on.
    double current = 0.0;
    if (dut->pump_en && !setup.pump_open) {
        double icp = PUMP_CURRENT[dut->icp];
        current = (up && !setup.up_dead ? icp : 0.0) - (down ? icp : 0.0) - OFFSET_RATIO * icp;
        if (setup.reversed) current = -current;
    }

    // Third-order filter: vcp on C2, R1 into C1, R3 into C3 and its load on vtune
    double zero  = (v_filter - v_c1) / R1;
    double third = (v_filter - v_tune) / R3;
    v_filter += (current - zero - third) / C2 * span;
    v_c1     += zero / C1 * span;
    v_tune   += third / C3 * span;

    if (dut->preset) {
        double pull = std::min(1.0, span / PRESET_TAU);
        v_filter += (VMID - v_filter) * pull;
        v_c1     += (VMID - v_c1) * pull;
        v_tune   += (VMID - v_tune) * pull;
    }
    v_filter = std::clamp(v_filter, RAIL_LOW, RAIL_HIGH);
    v_c1     = std::clamp(v_c1, RAIL_LOW, RAIL_HIGH);
    t += span;
}

// ----------------------------------------------------------------------------
// Divider, detector and reference edges
// ----------------------------------------------------------------------------
// The modulus retimed on one divider edge sets the cycle that starts at the
// next one, as in the transistor divider.
void Loop::divider_rise(double time) {
    in_force  = retimed;
    retimed   = 16 + dut->p;
    next_rise = phase + in_force;
    next_fall = phase + in_force / 2.0;
    dut->div_clk = 1;
    dut->eval();

    down = true;
    if (up) up = down = false;

    if (dut->pump_en) {
        ++issued;
        if (in_force < 23 || in_force > 31) ++bad_moduli;
        modulus_sum += in_force;
        ++modulus_count;
    }
    if (dut->lock) {
        double lead = time - std::round(time / T_REF) * T_REF;
        edge_early = std::min(edge_early, lead);
        edge_late  = std::max(edge_late, lead);
    }
}

void Loop::pfd_reference() {
    up = true;
    if (down) up = down = false;
}

void Loop::reference_rise() {
    if (write_pending) {
        dut->reg_addr  = write_addr;
        dut->reg_wdata = write_data;
        dut->reg_we    = 1;
        dut->eval();
    }
    dut->ref_clk = 1;
    dut->eval();
    if (write_pending) {
        write_pending  = false;
        dut->reg_we    = 0;
        dut->reg_addr  = STATUS;
        dut->eval();
    }

    // Clocked comparators settle after the rising edge
    dut->above_hi = v_tune > VHI + setup.hi_offset;
    dut->above_lo = v_tune > VLO + setup.lo_offset;
    dut->eval();

    record();
}

void Loop::reference_fall() {
    dut->ref_clk = 0;
    dut->eval();
}

uint32_t Loop::outputs() const {
    return (dut->p) | (dut->band << 4) | (dut->icp << 8) | (dut->bias_en << 11) | (dut->pump_en << 12)
         | (dut->preset << 13) | (dut->lock << 14) | (dut->lol << 15) | (dut->cal_fail << 16);
}

void Loop::record() {
    double time = now();
    if (dut->bias_en && bias_time < 0.0) bias_time = time;
    if (dut->pump_en && closure_time < 0.0) {
        closure_time = time;
        shift        = setup.closure_step;
    }

    if (dut->lock && !last_lock) {
        ++lock_edges;
        if (first_lock < 0.0) first_lock = time;
    }
    if (dut->lol && !last_lol) ++lol_edges;
    if (dut->cal_fail && !last_cal_fail) {
        ++cal_fail_edges;
        cal_fail_time = time;
    }
    if (dut->pump_en && dut->band != last_band) steps.push_back({time, last_band, dut->band, v_tune});
    if (dut->pump_en && PUMP_CURRENT[dut->icp] <= 0.0) ++unpowered;
    if (dut->pump_en && first_lock < 0.0 && (dut->above_hi || !dut->above_lo)) last_outside = time;

    uint32_t word = outputs();
    if (word != last_outputs) ++output_changes;

    last_lock     = dut->lock;
    last_lol      = dut->lol;
    last_cal_fail = dut->cal_fail;
    last_band     = dut->band;
    last_outputs  = word;

    if (each_cycle) each_cycle(*this);
}
