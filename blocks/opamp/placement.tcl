# Placement and routing of nakprim_opamp, read by blocks/opamp/layout.tcl

rows {P1 P2 P3 N1 N2}

channels {
    P1 {name C1 nets {OUT VBP}}
    P2 {name C2 nets {XA XB VBP}}
    P3 {name C3 nets {XB XA TAIL VBPC VBP MD N1}}
    N1 {name C4 nets {N1 MD IBIAS INN INP}}
    N2 {name C5 nets {XM OUT}}
}

# The input pair, the fold sources and the mirror are centred on x = 0.
instances {
    load         {cell opamp_output_load   row P1 place {center 40.1}}
    fold         {cell opamp_fold_sources  row P2 place {center 0}}
    cascodes     {cell opamp_cascodes      row P3 place {left -57.85}}
    bias_p       {cell opamp_bias_p        row P3 place {after cascodes}}
    bias_cascode {cell opamp_bias_cascode  row P3 place {after bias_p}}
    input_pair   {cell opamp_input_pair    row N1 place {center 0}}
    bias_n       {cell opamp_bias_n        row N1 place {before input_pair}}
    tail         {cell opamp_tail          row N1 place {after input_pair}}
    mirror       {cell opamp_mirror        row N2 place {center 0}}
    driver       {cell opamp_output_driver row N2 place {after mirror}}
    compensation {cell opamp_compensation  row N1 span 2 orient v place {after driver}}
}

supplies {
    {plate VDD C1}
    {plate VDD C2}
    {bridge VDD cascodes bias_p}
    {bridge VDD bias_p bias_cascode}
    {bridge VSS bias_n input_pair}
    {bridge VSS input_pair tail}
    {plate VSS C4}
    {bridge VSS mirror driver}
    {bridge VSS tail compensation}
}

nets {
    OUT {
        {pin load.OUT C1 -10}
        {pin compensation.OUT C1 128}
        {pin driver.OUT C5}
        {pin compensation.OUT C5 100}
        {port C5 right}
    }
    VBP {
        {pin load.VBP C1}
        {pin fold.VBP C2}
        {pin bias_p.VBP C3}
        {pin bias_n.VBP C3}
        {run 60 C1 C2 C3}
    }
    XA {
        {pin fold.XA C2 -50}
        {pin cascodes.XA C2 -47}
        {pin input_pair.XA C3}
        {run -32 C2 C3}
    }
    XB {
        {pin fold.XB C2 -30}
        {pin cascodes.XB C2 -35}
        {pin input_pair.XB C3}
        {pin compensation.XB C3}
        {run -27 C2 C3}
    }
    TAIL {
        {pin input_pair.TAIL C3}
        {pin tail.TAIL C3}
    }
    VBPC {
        {pin cascodes.VBPC C3}
        {pin bias_cascode.VBPC C3}
        {pin tail.VBPC C3}
    }
    MD {
        {pin cascodes.MD C3}
        {pin mirror.MD C4 -30}
        {run {between bias_n input_pair} C3 C4}
    }
    N1 {
        {pin cascodes.N1 C3}
        {pin mirror.N1 C4 -15}
        {pin driver.N1 C4}
        {run {between input_pair tail} C3 C4}
    }
    IBIAS {
        {pin bias_n.IBIAS C4}
        {pin tail.IBIAS C4}
        {port C4 left}
    }
    INN {
        {pin input_pair.INN C4}
        {port C4 left}
    }
    INP {
        {pin input_pair.INP C4}
        {port C4 left}
    }
    XM {
        {pin mirror.XM C5 -20}
        {pin compensation.XM C5}
    }
}

ports {VDD VSS INP INN OUT IBIAS}
