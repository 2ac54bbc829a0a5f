* The cells of bench model_rate
* pixel_array, extracted by Magic
.subckt pixel_array K0 VQ NOUT VDDH VDDL VSS
.ends
