# ==============================================================================================
# sources.mk                                    Logic sources in compile order
# ==============================================================================================
# Packages come first. Included by rtl/Makefile and model/Makefile; names are relative to rtl/.

RTL_SOURCES := tubil_gains.sv tubil_registers.sv tubil_loop.sv tubil_delta_sigma.sv \
               tubil_pi_filter.sv tubil_loop_step.sv tubil_decision_select.sv \
               tubil_divider_count.sv tubil_ctrl.sv
RTL_COSIM   := tubil_ctrl_cosim.sv
