C0 seg0 SUB 40f
C1 seg1 SUB 40f
