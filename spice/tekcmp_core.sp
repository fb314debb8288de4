* =============================================================================
* tekcmp_core.sp    Drawn core: comparator, threshold mirror, bias
* =============================================================================

.subckt tekcmp_core in b ith ibias ibn vdd vss
xbias ibias vbp vbpc vcg vcn vcas ibn vdd vss tekcmp_biasgen
xref  ith   in  vcas vss                     tekcmp_refmirror
xcgc  in    b   vcg  vcn vbp vbpc vdd vss    tekcmp_cgc
.ends tekcmp_core
