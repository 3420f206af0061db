# Power hold with two asynchronous controls

The hold chain that keeps bias_en, the band and the code for four div cycles after a reset or disable was
first written with an asynchronous set from the enable and an asynchronous clear from presetn. Verilator
and Icarus took it, but Yosys's read_slang stopped with "multiple asynchronous loads unsupported".

Fix: one asynchronous load, active while the IP is enabled or presetn is low, whose value is the enable.
Synthesis maps it to four flops with an asynchronous load, and the smoke runs show the same behaviour
(bias held 13 to 15 ns after a disable without a reference, no unknown output at reset).
