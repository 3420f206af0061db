#include <cstdint>
#include <type_traits>
#include <utility>
#include <vector>

#include "verilated.h"
#include "Vcosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

#ifndef COSIM_IN_BITS
#error "COSIM_IN_BITS must give the width of port_in"
#endif
#ifndef COSIM_OUT_BITS
#error "COSIM_OUT_BITS must give the width of port_out"
#endif

static_assert(COSIM_IN_BITS <= 64 && COSIM_OUT_BITS <= 64, "ports wider than 64 bits");

namespace {

using InputWord = std::remove_reference_t<decltype(std::declval<Vcosim &>().port_in)>;

struct Session {
    VerilatedContext context;
    Vcosim *model = nullptr;
    uint64_t outputs = 0;
};

// BIT ORDER
// The first node of a d_cosim vector is the most significant bit, as with vlnggen.
unsigned input_bit(unsigned index) { return COSIM_IN_BITS - 1 - index; }
unsigned output_bit(unsigned index) { return COSIM_OUT_BITS - 1 - index; }

void report(co_info *info, Session *session)
{
    const uint64_t now = static_cast<uint64_t>(session->model->port_out);
    const uint64_t changed = now ^ session->outputs;

    for (unsigned index = 0; index < COSIM_OUT_BITS; ++index) {
        const unsigned bit = output_bit(index);
        if ((changed >> bit) & 1U) {
            Digital_t value = {((now >> bit) & 1U) ? ONE : ZERO, STRONG};
            (*info->out_fn)(info, index, &value);
        }
    }
    session->outputs = now;
}

void step(co_info *info)
{
    auto *session = static_cast<Session *>(info->handle);
    session->model->eval();
    report(info, session);
}

void accept_input(co_info *info, unsigned int index, Digital_t *value)
{
    // Verilator is two-state, so an unknown input keeps the old value.
    if (index >= COSIM_IN_BITS || value->state == UNKNOWN)
        return;

    auto *session = static_cast<Session *>(info->handle);
    const uint64_t mask = uint64_t{1} << input_bit(index);
    uint64_t word = static_cast<uint64_t>(session->model->port_in);
    word = (value->state == ONE) ? (word | mask) : (word & ~mask);
    session->model->port_in = static_cast<InputWord>(word);
}

void cleanup(co_info *info)
{
    auto *session = static_cast<Session *>(info->handle);
    if (!session)
        return;
    session->model->final();
    delete session->model;
    delete session;
    info->handle = nullptr;
}

}  // namespace

// SETUP
// The context lives as long as the model, and sim_args reach the model as its command
// line, so $value$plusargs sees them. Inputs start high, so that a reset held low from
// time zero reaches the two-state model as a falling edge.
extern "C" __attribute__((visibility("default"))) void Cosim_setup(co_info *info)
{
    auto *session = new Session;

    std::vector<const char *> arguments{"cosim"};
    for (unsigned i = 0; i < info->sim_argc; ++i)
        arguments.push_back(info->sim_argv[i]);
    session->context.commandArgs(static_cast<int>(arguments.size()), arguments.data());

    session->model = new Vcosim{&session->context};
    session->model->port_in = static_cast<InputWord>(
        COSIM_IN_BITS == 64 ? ~uint64_t{0} : (uint64_t{1} << COSIM_IN_BITS) - 1);
    session->model->eval();

    info->handle = session;
    info->step = step;
    info->in_fn = accept_input;
    info->cleanup = cleanup;
    info->in_count = COSIM_IN_BITS;
    info->out_count = COSIM_OUT_BITS;
    info->inout_count = 0;
    info->method = After_input;
}
