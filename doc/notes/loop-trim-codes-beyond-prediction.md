# Calibration walked past the trim codes around the prediction at ff

The loop bench measures trim delays at codes 4, 8 and 12, predicts the aligning code from them, and then measures the codes within two of the prediction. At ff it measured codes 5 to 9. Every one of them put the settled error above the sensor's zero, so the calibration walk from code 8 needed code 4, and the bench stopped with "code 4 lies outside the measured codes 5 to 9 on the side where the zero is not bracketed". The prediction places the pulse centre on the stage-1 crossing, while the settled error also carries the neutral point's offset (−20.5 ps at ff in the pulse bench), about a code and a half at ff's 14 ps step.

The walk now names the code it could not judge, and the bench measures the codes out to it and walks again. The trim offset of a recorded run gets its code the same way. At ff the bench then measured codes 3 to 9, calibrated to code 3, and ran to its end (settling run 3.25 ps, settled, transistor run 4.63 ps, no count errors). The run was `signoff sim signoff/siclo.toml loop --corner ff` on commit a577827 with this change and the fitted divider of commit 163975c, in a scratch copy of the configuration whose loop time-out was raised so that the bench could finish.
