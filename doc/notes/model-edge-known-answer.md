# Known answer of the all-edges injected transfer

The test of the injected transfer compared the model's jitter with a Monte Carlo walk of 60 000 reference cycles within 4 %. The walk itself lands within 0.4 % of the exact value, but the tolerance let through a transfer that reads every edge one ring period late, which is 1.4 % high at beta = 0.2 and 3.0 % high at beta = 0.4.

The known answer is now the closed form of the same walk. With white FM of sigma per ring period and a pulse alone, the pulsed edge settles at a variance a with a = (1 - beta)^2 (a + N sigma^2), and the edge k ring periods after it holds a + k sigma^2. The mean over the N edges of a cycle gives

    sigma_t^2 = sigma^2 ((1 - beta)^2 N / (1 - (1 - beta)^2) + (N - 1) / 2)

which is 599.54 fs and 406.20 fs at beta 0.2 and 0.4 for N = 16 and 100 fs. The model reads 599.41 fs and 406.13 fs, 0.02 % low, because the test's band stops at 20 f_out. The test compares within 0.1 % with no absolute tolerance. The walk stays in the tests, checked against the closed form within 1 %, so that the formula keeps an independent check.

## Mutation run

The mutation was made in a scratch copy of the tree, not in the product. In `siclo/noise.py` the edge offsets in `transfers` became `np.arange(1, parameters.ratio + 1) / parameters.f_target` in place of `np.arange(parameters.ratio) / parameters.f_target`.

| Test on the mutated transfer | beta 0.2 | beta 0.4 |
|---|---|---|
| Model jitter, fs | 607.69 | 418.26 |
| Against the closed form | +1.36 % | +2.97 % |
| Old test (walk, 4 %) | passed | passed |
| New test (closed form, 0.1 %) | failed | failed |

The runs were `python3 -m pytest -q tests/test_model_noise.py` in the scratch copy, once with the old test file and once with the new one. With either file, `test_loop_suppresses_the_ring_inside_its_bandwidth` also failed on the mutation. At 20 MHz the mutated transfer gave 1.035 injected against 1.029 in fallback, where the correct one gives 1.019 against 1.036. That test compares two values which the mutation moves together, so it is no reliable guard for the edge offsets.
