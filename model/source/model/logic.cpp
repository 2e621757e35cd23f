// ==============================================================================================
// logic.cpp                                     Verilated loop logic behind plain ports
// ==============================================================================================
#include "model/logic.hpp"

#include "Vtubil_ctrl.h"
#include "verilated.h"

namespace tubil {

struct Logic::Model {
    VerilatedContext context;
    Vtubil_ctrl top{&context};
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

}  // namespace tubil
