# dl_stage: the canceller's 2 kohm/sq resistors made KLU's matrix singular

The first canceller averaged each output through 100 kohm of res_xhigh_po into the sense gate. The mismatch bench (`signoff sim signoff/aarphi.toml mismatch --samples 2 -j 2`) voided sample 1, because ngspice printed `Warning: singular matrix: check node xline.dummy_p` at the first operating point and only then found it by gmin stepping. A scratch run of that deck's operating point gave the warning in the typical netlist and in 9 of 16 seeds. Without KLU (Sparse 1.3) none of them gave it.

The res_xhigh_po model computes its body resistance from an expression of the voltage across it, with a power of its absolute value. The averaging resistors carry no current, so at the operating point that voltage is exactly zero and the expression's derivative is not defined there. The same runs with ideal resistors gave no warning in any seed. Bleed devices on the mirror and nodesets on the integrator's nodes did not help.

The averaging resistors are now res_high_po, whose model has no voltage term, 100 kohm a side in a 10 kohm and a 90 kohm piece. With the correction pair's drain they add 3.1 to 3.4 fF to each output at tt. The scratch operating point then gave no warning in the typical netlist or in any of 16 seeds.

The canceller was taken out of the line again at commit ae52518 (failure note on the canceller's start in the closed loop).
