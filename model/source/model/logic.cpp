// ==============================================================================================
// logic.cpp                                     Verilated loop logic behind plain ports
// ==============================================================================================
#include "model/logic.hpp"

#include <cmath>
#include <cstdint>
#include <stdexcept>

#include "Vtubil_ctrl.h"
#include "verilated.h"
#include "verilated_saif_c.h"

namespace tubil {

struct Logic::Model {
    VerilatedContext context;
    Vtubil_ctrl top{&context};

    // activity window
    std::unique_ptr<VerilatedSaifC> window;
    std::int64_t origin = 0;    // ticks of model time at the window's start, less one
    std::uint64_t current = 0;  // ticks since origin of the latest evaluations
    bool changed = false;       // evaluated since the latest dump

    std::int64_t ticks(double time) const { return std::llround(time * std::pow(10.0, -context.timeprecision())); }
};

Logic::Logic() : model_(std::make_unique<Model>()) {}

Logic::~Logic() { model_->top.final(); }

const LogicOutputs& Logic::evaluate(const LogicInputs& inputs) {
    auto& top = model_->top;
    top.ref_clk = inputs.ref_clk;
    top.rst_n = inputs.rst_n;
    top.early = inputs.early;
    top.slip = inputs.slip;
    top.div_clk = inputs.div_clk;
    top.div_state = inputs.div_state & 7;
    top.reg_sel = inputs.reg_sel;
    top.reg_write = inputs.reg_write;
    top.reg_addr = inputs.reg_addr & 0x3F;
    top.reg_wdata = inputs.reg_wdata & 0xFFFF;
    top.eval();
    if (model_->window) model_->changed = true;

    outputs_.reg_rdata = top.reg_rdata;
    outputs_.band = top.band;
    outputs_.fine = top.fine;
    outputs_.ilfd = top.ilfd;
    outputs_.state = top.state;
    outputs_.div_rst_n = top.div_rst_n;
    outputs_.en_bias = top.en_bias;
    outputs_.en_dco = top.en_dco;
    outputs_.en_slip_div2 = top.en_slip_div2;
    outputs_.en_checker = top.en_checker;
    outputs_.lock = top.lock;
    outputs_.slip_flag = top.slip_flag;
    outputs_.gear = top.gear;
    return outputs_;
}

// ---------------------------------------------------------------------------------------------
// Activity
// ---------------------------------------------------------------------------------------------

// Start both files at time zero, one tick before the window: Verilator's SAIF writer counts the
// time before a file opens as low, and a transition at its first dump on every net then high.
// The start file holds those false transitions alone, for the reader to take off.
void Logic::start_activity(const std::string& start_path, const std::string& window_path, double time) {
    auto& model = *model_;
    if (model.window) throw std::runtime_error("an activity window is open already");
    model.context.traceEverOn(true);
    model.origin = model.ticks(time) - 1;

    VerilatedSaifC start;
    model.top.trace(&start, 99);
    start.open(start_path.c_str());
    if (!start.isOpen()) throw std::runtime_error(start_path + ": cannot write");
    start.dump(0);
    start.close();

    model.window = std::make_unique<VerilatedSaifC>();
    model.top.trace(model.window.get(), 99);
    model.window->open(window_path.c_str());
    if (!model.window->isOpen()) throw std::runtime_error(window_path + ": cannot write");
    model.window->dump(0);
    model.current = 1;
    model.changed = false;
}

// Dump once a time, after its last evaluation: Verilator ignores a second dump at one time.
void Logic::advance(double time) {
    auto& model = *model_;
    if (!model.window) return;
    const std::int64_t now = model.ticks(time) - model.origin;
    if (now <= static_cast<std::int64_t>(model.current)) return;
    if (model.changed) model.window->dump(model.current);
    model.current = static_cast<std::uint64_t>(now);
    model.changed = false;
}

void Logic::end_activity(double time) {
    auto& model = *model_;
    if (!model.window) throw std::runtime_error("no activity window is open");
    const std::int64_t end = model.ticks(time) - model.origin;
    if (model.changed) model.window->dump(model.current);
    if (end > static_cast<std::int64_t>(model.current)) model.window->dump(static_cast<std::uint64_t>(end));
    model.window->close();
    model.window.reset();
}

}  // namespace tubil
