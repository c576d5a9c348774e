Provisional design records typed in for the tests (one file per block, the block's typed record,
blocks/<block>/design.py). They are not the design the flow signs off: that is written by
`make analysis` into build/<block>/design.json. pa_ab.json's icq_target, ropt and vk, and the
layout currents i_core_peak, i_core_dc, i_input_peak and i_bias_dc, are rounded values of the analysis's,
typed in; nothing is judged on them.
