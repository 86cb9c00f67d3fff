.subckt quesar_adc VDD VDDD VSS VREF VINP VINN CLK RST_N COMP_OFF PCD DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* SAMPLING
XSWP VINP TOPP TRK TRKB VDD VSS quesar_bootsw
XSWN VINN TOPN TRK TRKB VDD VSS quesar_bootsw
XSHP TOPP SHR TRK TRKB VDD VSS quesar_share
XSHN TOPN SHR TRK TRKB VDD VSS quesar_share

* DAC AND AUXILIARY ARRAY
* X flops lower P and raise N, Y flops the reverse
XDACP TOPP VDEC VDD VSS TRK TRKB DX7 DX6 DX5 DX4 DX3 DX2 DX1 DX0 DY7 DY6 DY5 DY4 DY3 DY2 DY1 DY0 MX1 MX0 quesar_cdac
XDACN TOPN VDEC VDD VSS TRK TRKB DY7 DY6 DY5 DY4 DY3 DY2 DY1 DY0 DX7 DX6 DX5 DX4 DX3 DX2 DX1 DX0 MY1 MY0 quesar_cdac
XAUXP TOPP VDEC VDD VSS TRK TRKB AX12 AX11 AX10 AX9 AX8 AX7 AX6 AX5 AX4 AX3 AX2 AX1 AX0
+ AY12 AY11 AY10 AY9 AY8 AY7 AY6 AY5 AY4 AY3 AY2 AY1 AY0 quesar_auxdac
XAUXN TOPN VDEC VDD VSS TRK TRKB AY12 AY11 AY10 AY9 AY8 AY7 AY6 AY5 AY4 AY3 AY2 AY1 AY0
+ AX12 AX11 AX10 AX9 AX8 AX7 AX6 AX5 AX4 AX3 AX2 AX1 AX0 quesar_auxdac

* COMPARATOR
XCMP TOPP TOPN CLKC OUTP OUTN VDD VSS quesar_comp

* RESERVOIR
XCDEC VDEC VSS quesar_cdec
XPRE VDD VSS VDEC CHG IB BRDY DIS quesar_precharge
XDET VDD VSS VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet

* LOGIC
XCTRL CLK RST_N COMP_OFF OUTP OUTN PCD TRK TRKB ARM DETEN SHR CLKC DIS DX7 DX6 DX5 DX4 DX3 DX2 DX1 DX0 DY7 DY6 DY5 DY4 DY3 DY2 DY1 DY0 MX1 MX0 MY1 MY0
+ AX12 AX11 AX10 AX9 AX8 AX7 AX6 AX5 AX4 AX3 AX2 AX1 AX0
+ AY12 AY11 AY10 AY9 AY8 AY7 AY6 AY5 AY4 AY3 AY2 AY1 AY0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDDD VSS quesar_ctrl

* wire loads
* control runs from the logic to the arrays, both sides
CWDX7 DX7 VSS 6f
CWDX6 DX6 VSS 6f
CWDX5 DX5 VSS 6f
CWDX4 DX4 VSS 6f
CWDX3 DX3 VSS 6f
CWDX2 DX2 VSS 6f
CWDX1 DX1 VSS 6f
CWDX0 DX0 VSS 6f
CWDY7 DY7 VSS 6f
CWDY6 DY6 VSS 6f
CWDY5 DY5 VSS 6f
CWDY4 DY4 VSS 6f
CWDY3 DY3 VSS 6f
CWDY2 DY2 VSS 6f
CWDY1 DY1 VSS 6f
CWDY0 DY0 VSS 6f
CWAX12 AX12 VSS 6f
CWAX11 AX11 VSS 6f
CWAX10 AX10 VSS 6f
CWAX9 AX9 VSS 6f
CWAX8 AX8 VSS 6f
CWAX7 AX7 VSS 6f
CWAX6 AX6 VSS 6f
CWAX5 AX5 VSS 6f
CWAX4 AX4 VSS 6f
CWAX3 AX3 VSS 6f
CWAX2 AX2 VSS 6f
CWAX1 AX1 VSS 6f
CWAX0 AX0 VSS 6f
CWAY12 AY12 VSS 6f
CWAY11 AY11 VSS 6f
CWAY10 AY10 VSS 6f
CWAY9 AY9 VSS 6f
CWAY8 AY8 VSS 6f
CWAY7 AY7 VSS 6f
CWAY6 AY6 VSS 6f
CWAY5 AY5 VSS 6f
CWAY4 AY4 VSS 6f
CWAY3 AY3 VSS 6f
CWAY2 AY2 VSS 6f
CWAY1 AY1 VSS 6f
CWAY0 AY0 VSS 6f
CWMX1 MX1 VSS 6f
CWMX0 MX0 VSS 6f
CWMY1 MY1 VSS 6f
CWMY0 MY0 VSS 6f
CWTRK TRK VSS 12f
CWTRKB TRKB VSS 12f
CWSHR SHR VSS 6f
CWCLKC CLKC VSS 5f
CWOUTP OUTP VSS 4f
CWOUTN OUTN VSS 4f
CWCHG CHG VSS 3f
CWARM ARM VSS 4f
CWDET DETEN VSS 4f
CWDIS DIS VSS 4f
CWIB IB VSS 5f
CWVREF VREF VSS 10f
.ends quesar_adc
