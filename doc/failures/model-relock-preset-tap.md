# Model relock assumed the nearest tap

The model's relock and cold-lock runs started half a tap either side of the
lock voltage, which is the worst start if the logic presets the nearest tap.
The logic predicts the lock voltage by linear interpolation of its two Kv
counts, and the ring's curved law puts that prediction up to about 0.7 tap
off (loop testbench at tt and ss), so its own tap can lie further away. The
model also tied C1's plate to vset through the vctrl switch's resistance,
while the plate's own switch measures about 79 ohm against 509 ohm.

Each relock and cold lock now also starts from the logic's own tap, and the
plate settles through its own switch. On the sets of run cases-model-ss the
logic's own tap raised relock from 1.11 to 1.33 us and cold lock from 5.09 to
5.23 us. On the final circuit they read 1.22 and 5.14 us, within their rows
(run fin3-model-ss). The linear prediction itself is listed as
loop_preset_prediction.
