* The cells of bench gain
* pixel, extracted by Magic
.subckt pixel a b
.ends
