# Appendix A

## NON-FLOATING INPUT GRAPHS

#### THE 4 CASES WITH NON-ZERO PARAMETERS B:

(s)(i+i+l)	[va = v2, vb = v2-v1, sref = 0]	[A=0, B=(-1/ga), C=0, D=0]
 $\begin{array}{ll} (s)(i//l)(i) & [va = v3, vb = v1, sref = v3] & [A=0, B=(1/ga), C=0, D=0] \\ (s)(i//l)(i) & [va = v1, vb = v3, sref = 0] & [A=0, B=(-1/ga), C=0, D=0] \end{array}$ $
s+i+(i//l)	[va = v2-v1, vb = -v1]	
	[A=0, B=1/	(ga+gb), C=0, D=0]

### **FLOATING INPUT GRAPHS**

## THE 1 CASES WITH NON-ZERO PARAMETERS B:

(s)(i//i//l) [va = v4-v2, vb = v3-v1] [A=0, B=(1/gb), C=0, D=0]

#### Analog CMOS circuits: overview papers

- [1] a reference, not a case
