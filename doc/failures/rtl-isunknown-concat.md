# Reset test reports known outputs as unknown

The first version of the modulator test checked the outputs with
$isunknown({p, ext}). Icarus 13 returns 1 for that concatenation even when
every bit is 0 or 1, so every cycle was counted as an unknown output. The
test now calls $isunknown on p and on ext separately, which Icarus evaluates
correctly, and the unknown check still fails on an unreset register.
