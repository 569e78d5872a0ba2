Icarus rejects a loop index into a packed array in always_comb
==============================================================

The first compile of copsteer_prdem stopped in Icarus 13 with "A reference
to a net or variable (`q') is not allowed in a constant expression" on the
leaf map. That map was an ``always_comb`` loop reading ``leaf_value[2*q][0]``,
a bit of a packed two-dimensional array selected by the loop variable. Yosys
accepts the same code.

The leaf map is now written as generate loops of continuous assignments,
where the index is a genvar and therefore constant. Icarus and Yosys both read
the module without warnings, and the exhaustive PRDEM testbench passes.
