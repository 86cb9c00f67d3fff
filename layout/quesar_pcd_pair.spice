.subckt quesar_pcd_pair VDD VSS VDEC VREF DETEN ARM RST CHG IB BRDY PCD
XPRE VDD VSS VDEC CHG IB BRDY RST quesar_precharge
XDET VDD VSS VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
XCDEC VDEC VSS quesar_cdec
.ends quesar_pcd_pair
