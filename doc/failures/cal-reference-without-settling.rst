Reference window opened without a settling period
=================================================

The logic bench's first run of rtl/cal.sv failed 5 of its 240 running cases with nominal parameters. In each, an fout edge had arrived within about 130 ns before the wait ended and steer went to the dump node. The synchronisers still held that edge, so the reference window opened on it, and its first period was counted across the change of steer. The bench saw the sign window's last edge at the first trial's code, and done came one edge early.

Fix: steer goes to the dump node at the end of the wait and the reference window opens two clocks later, once the synchronisers hold only samples taken after the change. The calibration takes 200 ns longer. Every case of the logic bench passes after the fix.
