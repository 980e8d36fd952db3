* The cells of bench ol
* ecg_preamp
.subckt ecg_preamp VDDA VSS INP INN OUT IBIAS
XM IBIAS tail OUT VDDA mirror_p_preamp
XI dm INN n1 INP tail pair_in_preamp
XL dm dm n1 dm VSS VSS pair_load_preamp
XS OUT n1 OUT n1 VSS VSS pair_m6_preamp
XC n1 OUT VSS caparray_preamp
.ends ecg_preamp
