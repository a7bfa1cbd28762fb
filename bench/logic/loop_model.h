// ----------------------------------------------------------------------------
// loop_model.h: behavioural loop around the logic top
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdint>
#include <functional>
#include <memory>
#include <random>
#include <vector>

#include "Vlanepll_logic.h"
#include "loop_values.h"

// ============================================================================
// Loop constants
// ============================================================================
// Window, filter, pump, pump-code rule and band plan come from loop_values.h,
// which the bench's build writes from the design's sources.
constexpr double F_REF        = 150e6;
constexpr double T_REF        = 1.0 / F_REF;
constexpr double SUBSTEP      = 20e-12;
constexpr double PRESET_TAU   = 50e-9;
constexpr double VCO_START    = 0.3e-6;
constexpr double RAIL_LOW     = 0.05;
constexpr double RAIL_HIGH    = VDD - 0.05;
constexpr double OFFSET_SIGMA = 0.005;

// Register map of the logic
constexpr int N_INT_SHADOW    = 0x0;
constexpr int FRACTION_SHADOW = 0x1;
constexpr int COMMIT          = 0x2;
constexpr int FRACTION_ACTIVE = 0x3;
constexpr int CONTROL         = 0x4;
constexpr int ICP_LOW         = 0x5;
constexpr int ICP_HIGH        = 0x6;
constexpr int STATUS          = 0x7;

constexpr int STATE_SEARCH = 2;
constexpr int STATE_TRACK  = 5;
constexpr int STATE_STOP   = 6;

// ============================================================================
// Oscillator
// ============================================================================
// Bands step down from the top by (1 - overlap) of the span that vtune covers
// from vlo to vhi, each step spread by a fixed-seed random factor.
struct Vco {
    double   top       = BAND_TOP;
    double   kvco      = KVCO;
    double   curvature = -100e6;
    double   overlap   = OVERLAP;
    double   spread    = 0.05;
    unsigned seed      = 1;

    std::vector<double> centre;

    void build();
    double frequency(int band, double vtune) const;
    double gain(int band) const;
    int nearest(double target) const;
};

// Pump code of the design's rule for a Kvco, and the table a product would
// write for an oscillator (band 0 in the lowest bits of ICP_LOW)
int rule_code(double kvco);
void rule_table(const Vco& vco, uint32_t& low, uint32_t& high);

// ============================================================================
// Case settings
// ============================================================================
struct Setup {
    int      n_int        = 26;
    uint32_t fraction     = 11184811;
    Vco      vco;
    double   pfd_offset   = 0.0;
    double   hi_offset    = 0.0;
    double   lo_offset    = 0.0;
    bool     drawn        = true;
    bool     reversed     = false;
    bool     up_dead      = false;
    bool     pump_open    = false;
    double   drift        = 0.0;
    double   drift_start  = 0.0;
    double   closure_step = 0.0;
    double   settle_shift = 0.0;
    double   settle_tau   = 1e-6;
    bool     pump_table   = true;
};

double ratio(int n_int, uint32_t fraction);

// ============================================================================
// Loop
// ============================================================================
class Loop {
public:
    explicit Loop(const Setup& setup);
    ~Loop();

    void run_until(double time);
    void run_cycles(long cycles);
    void write(int addr, uint32_t data);
    uint32_t read(int addr);
    void force_slip();

    double now() const { return cycle * T_REF; }
    double vtune() const { return v_tune; }
    double bias_start() const { return bias_time; }

    // Per-cycle hook, called after every rising reference edge
    std::function<void(Loop&)> each_cycle;

    std::unique_ptr<Vlanepll_logic> dut;
    Setup setup;

    // Records
    long   cycle          = 0;
    long   lol_edges      = 0;
    long   lock_edges     = 0;
    long   cal_fail_edges = 0;
    double first_lock     = -1.0;
    double cal_fail_time  = -1.0;
    long   bad_moduli     = 0;
    long   issued         = 0;
    double modulus_sum    = 0.0;
    long   modulus_count  = 0;
    double edge_early     = INFINITY;
    double edge_late      = -INFINITY;
    long   output_changes = 0;
    long   unpowered      = 0;
    double closure_time   = -1.0;
    double last_outside   = -1.0;
    struct Step { double time; int from; int to; double vtune; };
    std::vector<Step> steps;

    void clear_modulus_mean() { modulus_sum = 0.0; modulus_count = 0; }
    double modulus_mean() const { return modulus_count ? modulus_sum / modulus_count : 0.0; }
    void clear_edges() { edge_early = INFINITY; edge_late = -INFINITY; }

private:
    void advance(double until);
    void analog(double span, double frequency);
    void divider_rise(double time);
    void reference_rise();
    void reference_fall();
    void pfd_reference();
    void record();
    uint32_t outputs() const;

    double v_filter = VMID;
    double v_c1     = VMID;
    double v_tune   = VMID;
    double t      = 0.0;
    double phase  = 0.0;
    double next_rise;
    double next_fall;
    int    in_force = 31;
    int    retimed  = 31;
    bool   up       = false;
    bool   down     = false;
    double bias_time = -1.0;
    double shift     = 0.0;

    bool   write_pending = false;
    int    write_addr    = 0;
    uint32_t write_data  = 0;

    bool     last_lock     = false;
    bool     last_lol      = false;
    bool     last_cal_fail = false;
    int      last_band     = 0;
    uint32_t last_outputs  = 0;
};
