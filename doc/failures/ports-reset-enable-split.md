# Analog top has one reset and one enable for four logic outputs

The subcircuit `pll` takes one rst, which holds both the detector and the
divider, and one en, which turns on both the bias and the pump. The logic
drives the detector hold (pfd_rst) and the divider hold (div_rst) apart, and
the bias enable (bias_en) and the pump enable (pump_en) apart. During the
band search and the Kv counts pfd_rst is high and div_rst low, because the
divider must run for cnt8 while the detector is held, so rst from pfd_rst
would stop every count. With rst from div_rst and en from bias_en, the
detector runs free through the counts with the pump on, while the preset
switches hold vctrl, and no run shows what that does to the counts. The
loop model and the logic testbench take the four signals apart, and the loop
testbench drives rst and en from sources, so no figure covers the joined IP.

The fix studied is to give `pll` separate detector and divider resets and
separate bias and pump enables, wired to the pfd, mmd, bias and cp
instances. It has not been applied, and the datasheet, section 2.2, lists
the connection as open.
