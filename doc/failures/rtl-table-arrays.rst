Table parameters rejected by Icarus
===================================

The first generated package held the LUT, X_b and alpha_M tables as localparam arrays. Icarus 13
stopped with "sorry: unpacked array parameters are not supported yet", and gave the same message for
packed arrays, while Verilator and Yosys (read_slang) accepted both. The run was a three-line package
and module compiled by all three tools in the rtl run folder.

Icarus 13 has no array-valued parameters of either kind. rtl/gen_tables.py now writes each table as a
function with a case statement (``lut``, ``xb``, ``alpha``) in ``rodac_tables_pkg``. All three tools
accept it, and Yosys folds the functions to constants.
