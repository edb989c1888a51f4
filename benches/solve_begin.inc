* One solve by the benches' fixed sequence, closed by solve_end.inc
.control
* Step 0 solves with the deck's own options and ngspice's usual chain, step 1 with reltol 1e-3 and
* Sparse 1.3 in place of KLU, whose other pivot order solved where KLU failed on some extractions, and
* step 2 by a 2 ms transient operating point alone. Between the two includes the deck runs its
* analysis, sets solve_fault with its own operating-point check and solve_unconverged where current
* flows into Cout. A faulty result goes on to the next step, and to step 2 only while unconverged.
set solve_step = 0
while 1
  if $solve_step eq 0
    option reltol=1e-4
    option klu
    optran 1 1 1 100n 10u 0
  end
  if $solve_step eq 1
    option reltol=1e-3
    option sparse
  end
  if $solve_step eq 2
    option reltol=1e-4
    option klu
    optran 0 0 0 1u 2m 0
  end
.endc
