magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string MASKHINTS_NSDM 0 -38 92 408
string MASKHINTS_PSDM 0 408 92 854
string MASKHINTS_HVTP 0 408 92 816
string MASKHINTS_STDCELL 0 0 92 816
<< end >>
