# Appendix A

## NON-FLOATING INPUT GRAPHS

#### THE 3 CASES WITH NON-ZERO PARAMETERS B:

(s)(i//i//l)	[va = v1, vb = v1, sref = 0]	[A=0, B=(-1/(ga+gb)), C=0, D=0]
(s)(i//i//l)	[va = v1, vb = v1, sref = 0]	[A=0, B=(-1/(ga+gb)), C=0, D=0]
(s)(i//i//l)	[va = v1, vb = v1, sref = 0]	[A=0, B=(1/(ga+gb)), C=0, D=0]

#### Analog CMOS circuits: overview papers
