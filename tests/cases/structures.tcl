# Test structures of the device-row placer

# Unit and keeper fingers sharing diffusion, wide to narrow and narrow to
# wide in both rows: a NOR3 whose middle input uses the feedback devices
structure ts_steps {{A input} {B input} {C input} {Y output}} {
    N {
        {diff VGND} {gate MN0 A 0.65 0.15} {diff Y} {gate MN1 B 0.42 0.18}
        {diff VGND} {gate MN2 C 0.65 0.15} {diff Y}
    }
    P {
        {diff VPWR} {gate MP0 A 1.30 0.15} {diff m1 open} {gate MP1 B 0.42 0.18}
        {diff m2 open} {gate MP2 C 1.30 0.15} {diff Y}
    }
} {
    {MN0 Y A VGND n 0.65 0.15}
    {MN1 Y B VGND n 0.42 0.18}
    {MN2 Y C VGND n 0.65 0.15}
    {MP0 m1 A VPWR p 1.30 0.15}
    {MP1 m2 B m1 p 0.42 0.18}
    {MP2 Y C m2 p 1.30 0.15}
}

# Transmission gate on opposite phases between two inverters, with the phase
# inverter beside it
structure ts_tgate {{C input} {D input} {Y output}} {
    N {
        {diff CN} {gate MN0 C 0.65 0.15} {diff VGND} {gate MN1 D 0.65 0.15} {diff A}
        {gate MN2 C 0.65 0.15 cut} {diff Z} {diff VGND} {gate MN3 Z 0.65 0.15} {diff Y}
    }
    P {
        {diff CN} {gate MP0 C 1.30 0.15} {diff VPWR} {gate MP1 D 1.30 0.15} {diff A}
        {gate MP2 CN 1.30 0.15 cut} {diff Z} {diff VPWR} {gate MP3 Z 1.30 0.15} {diff Y}
    }
} {
    {MN0 CN C VGND n 0.65 0.15}
    {MP0 CN C VPWR p 1.30 0.15}
    {MN1 A D VGND n 0.65 0.15}
    {MP1 A D VPWR p 1.30 0.15}
    {MN2 Z C A n 0.65 0.15}
    {MP2 Z CN A p 1.30 0.15}
    {MN3 Y Z VGND n 0.65 0.15}
    {MP3 Y Z VPWR p 1.30 0.15}
}

# Clocked inverter of feedback devices, its clock phases from a unit inverter
structure ts_clkinv {{A input} {C input} {Y output}} {
    N {
        {diff CN} {gate MN0 C 0.65 0.15} {diff VGND} {gate MN1 A 0.42 0.18}
        {diff nx open} {gate MN2 C 0.42 0.18 cut} {diff Y}
    }
    P {
        {diff CN} {gate MP0 C 1.30 0.15} {diff VPWR} {gate MP1 A 0.42 0.18}
        {diff py open} {gate MP2 CN 0.42 0.18 cut} {diff Y}
    }
} {
    {MN0 CN C VGND n 0.65 0.15}
    {MP0 CN C VPWR p 1.30 0.15}
    {MN1 nx A VGND n 0.42 0.18}
    {MN2 Y C nx n 0.42 0.18}
    {MP1 py A VPWR p 0.42 0.18}
    {MP2 Y CN py p 0.42 0.18}
}

# Output stage of the clock gate: a narrow NMOS finger under a unit PMOS
# finger, with a unit inverter beside it across a width change
structure ts_skew {{A input} {Y output}} {
    N {
        {diff B} {gate MN0 A 0.65 0.15} {diff VGND} {gate MN1 B 0.42 0.15} {diff Y}
    }
    P {
        {diff B} {gate MP0 A 1.30 0.15} {diff VPWR} {gate MP1 B 1.30 0.15} {diff Y}
    }
} {
    {MN0 B A VGND n 0.65 0.15}
    {MP0 B A VPWR p 1.30 0.15}
    {MN1 Y B VGND n 0.42 0.15}
    {MP1 Y B VPWR p 1.30 0.15}
}

# NAND2 of the clock gate: CLK next to the output, a narrow PMOS on the
# enable beside a unit PMOS across a width change
structure ts_nand {{A input} {B input} {Y output}} {
    N {
        {diff Y} {gate MN0 A 0.65 0.15} {diff n1 open} {gate MN1 B 0.65 0.15} {diff VGND}
    }
    P {
        {diff Y} {gate MP0 A 1.30 0.15} {diff VPWR} {gate MP1 B 0.42 0.15} {diff Y}
    }
} {
    {MN0 Y A n1 n 0.65 0.15}
    {MN1 n1 B VGND n 0.65 0.15}
    {MP0 Y A VPWR p 1.30 0.15}
    {MP1 Y B VPWR p 0.42 0.15}
}

# Output stage of the clock gate at X = 1 after a unit inverter: one narrow
# NMOS finger and two unit PMOS fingers, so the N row leaves the last
# position empty and ends its diffusion before it
structure ts_outstage {{A input} {Y output}} {
    N {
        {diff B} {gate MN0 A 0.65 0.15} {diff VGND} {gate MN1 B 0.42 0.15} {diff Y} {none}
    }
    P {
        {diff B} {gate MP0 A 1.30 0.15} {diff VPWR} {gate MP1 B 1.30 0.15} {diff Y}
        {gate MP2 B 1.30 0.15} {diff VPWR}
    }
} {
    {MN0 B A VGND n 0.65 0.15}
    {MP0 B A VPWR p 1.30 0.15}
    {MN1 Y B VGND n 0.42 0.15}
    {MP1 Y B VPWR p 1.30 0.15}
    {MP2 Y B VPWR p 1.30 0.15}
}

# Cut column of the clock gate at X = 4: an enable NMOS on E under an extra
# output PMOS on B, each gate poly cut between the rows, beside an output
# stage of one narrow NMOS and one unit PMOS on B that shares its supply
# column, after a unit inverter that makes B
structure ts_cutpair {{A input} {E input} {Y output}} {
    N {
        {diff VGND} {gate MN0 A 0.65 0.15} {diff B} {diff Y} {gate MN1 B 0.42 0.15} {diff VGND}
        {gate MN2 E 0.65 0.15 cut} {diff Y}
    }
    P {
        {diff VPWR} {gate MP0 A 1.30 0.15} {diff B} {diff Y} {gate MP1 B 1.30 0.15} {diff VPWR}
        {gate MP2 B 1.30 0.15 cut} {diff Y}
    }
} {
    {MN0 B A VGND n 0.65 0.15}
    {MP0 B A VPWR p 1.30 0.15}
    {MN1 Y B VGND n 0.42 0.15}
    {MN2 Y E VGND n 0.65 0.15}
    {MP1 Y B VPWR p 1.30 0.15}
    {MP2 Y B VPWR p 1.30 0.15}
}
