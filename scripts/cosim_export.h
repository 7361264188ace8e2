// ----------------------------------------------------------------------------
// cosim_export.h : keeps the d_cosim entry point visible
// ----------------------------------------------------------------------------

// d_cosim opens every library with RTLD_GLOBAL, and all Verilator libraries
// define the same Vlng symbols, so a second library would run the first
// library's model. The libraries are built with hidden symbols and export
// only this entry point.

struct co_info;

extern "C" __attribute__((visibility("default"))) void Cosim_setup(struct co_info *);
