# Operating point stalled after a trim change

The pump bench feeds icp_ref from an ideal 23 uA source into the self-cascode
reference, a high-impedance node, and first changed trim and vctrl with alter
between transients. At ff some operating points after a change failed with
"timestep too small" on icp_a, and the bench withheld its figures. An rshunt of
1e12 ohm did not cure it, and a .nodeset on icp_ref cured ff but not ss at
-40 C or ff with slow passives (scratch runs of the schematic).

Each run now starts from a reset circuit with alterparam and powers up from
zero with a supply ramp and uic. The currents then take about 6 ns to settle at
ss and -40 C, so the bench averages them from 10.5 to 14.5 ns and fails when
the period before differs by more than 0.05%. Every corner and crossing then
ran to completion.
