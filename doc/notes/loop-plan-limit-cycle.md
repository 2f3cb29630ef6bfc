# Loop bench: the plan found a limit cycle in the raw phase steps

After the V-to-I's repair, the boost branch and cp_prop's cut were merged (commit c2a211c), the loop bench stopped at ss before its settling run with "the model still moves by 0.042 ps a cycle after 400 cycles". The model that plans the run's length took the pulse walk's raw phase steps, and near the neutral point these zigzag by 2 to 4 ps from one place to the next (at tt, −4.4 ps at −10.5 ps and +0.3 ps at −8.4 ps). Between such points the slope of the response turns negative, and the model's loop then settles into a limit cycle of a few tenths of a picosecond that never meets the 0.1 ps drift limit. On the parameters that the bench printed, the plan failed at tt and ss for every boost from 4 to 13.8 with the cut, so the boost branch only changed which case showed it.

The settling run does not use these steps. It runs the fitted ring, whose table has the measured line of slope β within T/32 of the neutral point and the measured steps at T/32 spacing elsewhere. The plan now runs the model on that same table (`settling.table_response`), so it predicts the run that is made. On the same parameters it plans 63, 73 and 56 cycles at tt, ss and ff with the cut and a boost of about 13.8.

The model that is compared with the transistor run still takes the raw steps, since it follows the transistor ring.

Runs: `signoff sim signoff/siclo.toml loop --corner ss`, commit c2a211c, for the failure. The plans come from the parameters that a copy of the loop bench saved before its plan at tt, ss and ff on the same commit, run through `settling.planned_cycles` with each response. The tt parameters are kept as tests/cases/loop_plan_tt.json for the test of the plan.
