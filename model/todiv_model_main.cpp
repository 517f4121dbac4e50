// ============================================================================
// todiv_model_main.cpp          Verilator harness that steps the model
// ============================================================================
#include <memory>

#include "Vtodiv_model_tb.h"
#include "verilated.h"

int main(int argc, char** argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto model = std::make_unique<Vtodiv_model_tb>(context.get());

    // One rising and one falling edge of tick a time step
    model->tick = 0;
    model->eval();
    while (!context->gotFinish()) {
        model->tick = 1;
        model->eval();
        model->tick = 0;
        model->eval();
    }
    model->final();
    return 0;
}
