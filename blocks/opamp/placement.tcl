# Placement and routing of nakprim_opamp, read by blocks/opamp/layout.tcl

rows {P1 P2 P3 N1 N2 N3}

channels {
    P1 {name C1 nets {OUT VBP}}
    P2 {name C2 nets {XA XB VBP}}
    P3 {name C3 nets {XB XA VBPC VBP MD N1}}
    N1 {name C4 nets {XB TAIL X1 X2 IBIAS R INN INP}}
    N2 {name C5 nets {N1 MD INP}}
    N3 {name C6 nets {XM OUT}}
}

# The input pair, the fold sources and the mirror are centred on x = 0. The
# lower devices of the input pair have a row of their own under the upper ones.
instances {
    load         {cell opamp_output_load   row P1 place {center 40.1}}
    fold         {cell opamp_fold_sources  row P2 place {center 0}}
    cascodes     {cell opamp_cascodes      row P3 place {left -57.85}}
    bias_p       {cell opamp_bias_p        row P3 place {after cascodes}}
    bias_cascode {cell opamp_bias_cascode  row P3 place {after bias_p}}
    input_pair   {cell opamp_input_pair    row N1 place {center 0}}
    bias_n       {cell opamp_bias_n        row N1 place {before input_pair}}
    tail         {cell opamp_tail          row N1 place {after input_pair}}
    replica_inn  {cell opamp_replica_inn   row N1 place {after tail}}
    replica_inp  {cell opamp_replica_inp   row N1 place {left 75.5}}
    input_lower  {cell opamp_input_lower   row N2 place {center 0}}
    mirror       {cell opamp_mirror        row N3 place {center 0}}
    driver       {cell opamp_output_driver row N3 place {after mirror}}
    compensation {cell opamp_compensation  row N2 span 2 orient v place {after driver}}
}

supplies {
    {plate VDD C1}
    {plate VDD C2}
    {bridge VDD cascodes bias_p}
    {bridge VDD bias_p bias_cascode}
    {bridge VSS bias_n input_pair}
    {bridge VSS input_pair tail}
    {bridge VSS tail replica_inn}
    {bridge VSS replica_inn replica_inp}
    {plate VSS C4}
    {plate VSS C5}
    {bridge VSS mirror driver}
    {bridge VSS driver compensation}
}

nets {
    OUT {
        {pin load.OUT C1 -10}
        {pin compensation.OUT C1 128}
        {pin driver.OUT C6}
        {pin compensation.OUT C6 100}
        {port C6 right}
    }
    VBP {
        {pin load.VBP C1}
        {pin fold.VBP C2}
        {pin bias_p.VBP C3}
        {pin replica_inn.VBP C3}
        {pin replica_inp.VBP C3}
        {run 70 C1 C2 C3}
    }
    XA {
        {pin fold.XA C2 -50}
        {pin cascodes.XA C2 -47}
        {pin input_pair.XA C3 -16.5}
        {run -32 C2 C3}
    }
    XB {
        {pin fold.XB C2 -30}
        {pin cascodes.XB C2 -35}
        {pin input_pair.XB C3 -9}
        {pin compensation.XB C4 100}
        {run -27 C2 C3}
        {run {between tail replica_inn} C3 C4}
    }
    TAIL {
        {pin tail.TAIL C4}
        {pin input_lower.TAIL C4 30}
    }
    X1 {
        {pin input_pair.X1 C4 -13.5}
        {pin input_lower.X1 C4 15}
    }
    X2 {
        {pin input_pair.X2 C4 -2}
        {pin input_lower.X2 C4 35}
    }
    VBPC {
        {pin cascodes.VBPC C3}
        {pin bias_cascode.VBPC C3}
        {pin tail.VBPC C3}
    }
    MD {
        {pin cascodes.MD C3}
        {pin mirror.MD C5 -30}
        {run -55 C3 C5}
    }
    N1 {
        {pin cascodes.N1 C3}
        {pin mirror.N1 C5 -15}
        {pin driver.N1 C5}
        {run -58 C3 C5}
    }
    IBIAS {
        {pin bias_n.IBIAS C4}
        {pin tail.IBIAS C4}
        {port C4 left}
    }
    R {
        {pin bias_n.R C4}
        {pin replica_inn.R C4}
        {pin replica_inp.R C4}
    }
    INN {
        {pin input_pair.INN C4}
        {pin input_lower.INN C4}
        {pin replica_inn.INN C4}
        {port C4 left}
    }
    INP {
        {pin input_pair.INP C4}
        {pin input_lower.INP C5}
        {run -61 C4 C5}
        {pin replica_inp.INP C4}
        {port C4 left}
    }
    XM {
        {pin mirror.XM C6 -20}
        {pin compensation.XM C6}
    }
}

ports {VDD VSS INP INN OUT IBIAS}
