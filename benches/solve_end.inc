* The end of one solve, opened by solve_begin.inc
.control
  * A check that cannot be evaluated, such as one on a missing net, leaves the solve faulty.
  set solve_faulty = 1
  if solve_fault eq 0
    set solve_faulty = 0
  end
  if $solve_faulty eq 0
    break
  end
  if $solve_step ge $solve_last
    break
  end

  * The transient operating point follows only a solve that did not converge, which leaves current in
  * Cout. A converged state out of regulation is the block's own, and a transient from zero can stop
  * on its time step there, which aborts the run.
  if $solve_step eq 1
    set solve_converged = 0
    if solve_unconverged eq 0
      set solve_converged = 1
    end
    if $solve_converged
      break
    end
  end
  let solve_next = $solve_step + 1
  set solve_step = "$&solve_next"
end

let solve_count = $solves + 1
set solves = "$&solve_count"
if $solve_step gt 0
  let solve_count = $solve_fallbacks + 1
  set solve_fallbacks = "$&solve_count"
end
if $solve_faulty
  let solve_count = $solve_failures + 1
  set solve_failures = "$&solve_count"
end

* the deck's own options again for its next solve
option reltol=1e-4
option klu
optran 1 1 1 100n 10u 0
.endc
