Co-simulation crashed on the trace file
=======================================

What failed
-----------

The first smoke run of ``logic_cosim`` aborted in the first time step with ``free(): double free detected in
tcache 2``. The backtrace ended in ``VL_FOPEN_NN`` called from the initial block of ``nutap_cosim``, and
``logic_trace.csv`` was left empty.

Cause
-----

The Verilator shim that ``ngspice vlnggen`` compiles into the library creates its ``VerilatedContext`` in a
``std::unique_ptr`` local to ``Cosim_setup``. The context is freed when setup returns, while the model keeps a
pointer to it. ``$fopen`` stores its file table in that context, so the first ``$fopen`` wrote into freed
memory. The evaluation itself reads the context only for debug messages, which is why designs without file
output run.

Fix
---

The wrapper writes the trace through C stdio in a ``systemc_imp_header`` block and ``$c`` calls, with no
``$fopen``, ``$fwrite`` or ``$display``. The smoke run then completed and the trace held one line per CKR edge.
No other system task that uses the context may be added to the co-simulated sources.
