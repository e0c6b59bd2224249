* PUDEX channel top

.subckt pudex VDD VSS IN SLOW_OUT FAST_OUT VINJH VINJL PARK INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7

* references and bias currents
xbias VDD VSS POR VIN_REF VPARK VFB VWELL IB_CSA IB_DIFF IB_BT1 IB_BT2 IB_FAST bias

* charge amplifier, every loop closed
xcsa VDD VSS IN IN CSA_OUT POR VFB VWELL BOOST_N BOOST_N BOOST_P BOOST_P IB_CSA VBPF VBP4 VBP4F csa
xcsa_filter VDD VSS IB_CSA VBPF VBP4 VBP4F csa_filter

* slow path
xpzc CSA_OUT PZ VFB VWELL VSS pzc
xslow VDD VSS PZ VIN_REF POR IB_DIFF IB_BT1 IB_BT2 SLOW_OUT slow_shaper

* fast path
xfast VDD VSS CSA_OUT VIN_REF IB_FAST FAST_OUT fast_shaper

* test charge, eight units parked by POR
xinject VDD VSS IN VPARK VINJH VINJL POR PARK INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 inject

.ends pudex
