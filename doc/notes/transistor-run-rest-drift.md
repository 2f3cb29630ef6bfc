# Transistor run not at rest when the reference moves

The fallback bench's model comparison missed at ss (30.6 % at commit 2de2574), and the transistor loop seemed to correct the 50 ps step faster than the model in its first cycle. Both came from the start of the comparison, not from the model's gains.

The transistor run starts at the vi that cancels the whole-core free run's drift. Held for four unmoved cycles, fb still drifted late by 2.0 ps a cycle at tt and 2.5 ps at ss (commit b3c6ed4). The model started at rest, so after the step it returned to the pump's zero while the transistor loop's integral path was still taking out that offset and carried the error to 8 and 13 ps. Under injection a slope of the unmoved errors would not give the offset either, because the pulses hold the phase.

The model now starts from a start error and a frequency offset of the ring fitted through its own cycle map over the unmoved comparisons after the first. With that start the fallback comparison reads 2.1 % at tt, 4.0 % at ss and 4.8 % at ff, and the first cycle's correction agrees within 0.2 to 1.9 points (attempts record for model_agreement_fallback). The drift left by the free run's vi is still there, and it is the free run's accuracy that sets it.
