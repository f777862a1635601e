datasheet test deck that holds the bias block alone

* ======================================================================
* datasheet_blocks.sp  Bench of one block, for the datasheet's view
* ======================================================================

xbias  vdd 0 iref pgfix pvtop nrail mode_nf mode_ns vbn vbnc vbp vbnf vbns vref1 bias
xw1    vbn   0   cparasitic c=40f
.end
