# The model's block runs first read a column buffer gain of -13

Cause: the OTA copy that measures the input capacitance had its output held by a source returned to the bench's vcm node, which the fixture makes from 0.8 V through 1 kOhm. The OTA's output current then put an ac voltage on vcm, and every block sharing that node (the buffer and the clamp) was read against it.

Fix: the held blocks (OTA input, column buffer, clamp) return to a source of their own, so nothing they draw reaches the node that the open-loop OTA and the networks are referred to.
