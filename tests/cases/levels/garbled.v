module garbled (IREF, A
  input IREF;
  gripe_bias_1 u_bias (.IREF(IREF) .VB(VB)
