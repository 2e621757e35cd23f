// ==============================================================================================
// logic.hpp                                     Verilated loop logic behind plain ports
// ==============================================================================================
#pragma once

#include <memory>
#include <string>

namespace tubil {

struct LogicInputs {
    bool ref_clk = false;
    bool rst_n = false;
    bool early = false;
    bool slip = false;
    bool div_clk = true;
    int div_state = 0b111;
    bool reg_sel = false;
    bool reg_write = false;
    unsigned reg_addr = 0;
    unsigned reg_wdata = 0;
};

struct LogicOutputs {
    unsigned reg_rdata = 0;
    int band = 0;
    int fine = 0;
    int ilfd = 0;
    int state = 0;
    bool div_rst_n = false;
    bool en_bias = false;
    bool en_dco = false;
    bool en_slip_div2 = false;
    bool en_checker = false;
    bool lock = false;
    bool slip_flag = false;
    bool gear = false;
};

// One instance of tubil_ctrl; evaluate applies every input and settles the logic.
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    const LogicOutputs& evaluate(const LogicInputs& inputs);
    const LogicOutputs& outputs() const { return outputs_; }

    // Switching activity as SAIF over a window of model time (s): start_path holds the values
    // at the window's start alone, window_path the whole window. advance gives the time of the
    // evaluations that follow.
    void start_activity(const std::string& start_path, const std::string& window_path, double time);
    void advance(double time);
    void end_activity(double time);

private:
    struct Model;
    std::unique_ptr<Model> model_;
    LogicOutputs outputs_;
};

}  // namespace tubil
