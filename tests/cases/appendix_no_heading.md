# Appendix B

(s)(i+i+l)	[va = v2, vb = v2-v1, sref = 0]	[A=0, B=(-1/ga), C=0, D=0]
