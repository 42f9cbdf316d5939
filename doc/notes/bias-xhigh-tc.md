# bias: res_xhigh_po has no temperature coefficient in ngspice

- Seen: a res_xhigh_po w=0.35 l=16 read 117.79 kohm at -40 C and 117.76 kohm at 125 C, while
  res_high_po w=0.35 l=60 went from 58.95 to 64.34 kohm (+0.055 %/K) (tt). A Vgs/R
  current with xhigh_po in R fell where the model card's tc1 (-0.247 %/K) says it should rise.
- Cause: the kit's xhigh_po body is an R whose value is an expression of v(t1,t2) and v(sub,r1);
  ngspice turns it into a behavioural resistor and drops the model's tc1 and tc2. Silicon has the
  negative tempco, so a compensation that leans on it would hold only in simulation.
- Fix: every resistor that sets a current or a slope in hk_bias is res_high_po (its tc1 is applied);
  xhigh_po is used only in the vcm divider, where only the ratio of equal resistors counts.
- Run: a .dc temp sweep from -40 to 125 C of the two resistors alone, tt.
