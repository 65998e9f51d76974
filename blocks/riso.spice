.subckt riso WE SUM VSS

* Four straight segments of 1 um width, 100 kOhm in all at typical (70 squares plus the heads).
* The width keeps the 40 nm width loss near 4%, and four equal bars fold into a square block.
xr1 WE MID1 VSS rhigh w=1u l=16.8u b=0 $ a quarter of R_ISO
xr2 MID1 MID2 VSS rhigh w=1u l=16.8u b=0 $ a quarter of R_ISO
xr3 MID2 MID3 VSS rhigh w=1u l=16.8u b=0 $ a quarter of R_ISO
xr4 MID3 SUM VSS rhigh w=1u l=16.8u b=0 $ a quarter of R_ISO

.ends
