* storage_pair: the latch's cross-coupled storage pair alone, for the QA tests
* QS1 and QS2 as in gripe_dlatch_1; the fourth node is the substrate, left open.
.subckt storage_pair Q Q_N
XQS1 Q_N Q es sub npn13G2 Nx=1
XQS2 Q Q_N es sub npn13G2 Nx=1
.ends storage_pair
