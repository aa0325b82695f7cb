magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string MASKHINTS_PSDM 0 0 92 332
string MASKHINTS_NSDM 0 484 92 816
string MASKHINTS_STDCELL 0 0 92 816
<< end >>
