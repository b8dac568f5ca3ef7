* ------------------------------------------------------------------
* tdc_loads.inc  Encoder inputs on the grid's Q outputs
* ------------------------------------------------------------------

* Each Q output drives its encoder input and the route from the grid's
* edge, about 5 fF.
CQ00 q00 0 5f
CQ01 q01 0 5f
CQ02 q02 0 5f
CQ03 q03 0 5f
CQ10 q10 0 5f
CQ11 q11 0 5f
CQ12 q12 0 5f
CQ13 q13 0 5f
CQ20 q20 0 5f
CQ21 q21 0 5f
CQ22 q22 0 5f
CQ23 q23 0 5f
CQ30 q30 0 5f
CQ31 q31 0 5f
CQ32 q32 0 5f
CQ33 q33 0 5f
CQ40 q40 0 5f
CQ41 q41 0 5f
CQ42 q42 0 5f
CQ43 q43 0 5f
CQ50 q50 0 5f
CQ51 q51 0 5f
CQ52 q52 0 5f
CQ53 q53 0 5f
