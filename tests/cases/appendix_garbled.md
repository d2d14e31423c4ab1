# Appendix A

## NON-FLOATING INPUT GRAPHS

### THE 3 CASES WITH NON-ZERO PARAMETERS ACD:

(s//i//l)(i)	[va = v1, vb = v2]	[A=1, B=0, C=ga	a, D=1]		
s//i//i//I [	va = v1, vb = v1]	[A=1, B=0, C=(ga+gb), D=1]
(s//i//l)(i)	[va = v2, vb = v2]	[A=1, B=0, C=(-ga), D=1]

#### Analog CMOS circuits: overview papers
