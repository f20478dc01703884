# Comparison in a control-block let wrote a file

In the count read-out, `let count = count + bit * (level > 0.5)` made ngspice write a file named "0.5)" and fail on the expression, since `>` in a control line is output redirection.

Fix: the comparison is written `level gt 0.5`.
