* The cells of bench model
* pixel_array, extracted by Magic
.subckt pixel_array K0 VQ NOUT VDDH VDDL VSS
.ends
