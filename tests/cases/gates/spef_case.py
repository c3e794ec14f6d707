# A hand-typed SPEF of three nets for the readers' tests; the tests write it where the flow would.
SMALL_SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "small"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 net1
*2 state\\[0\\]
*3 _1_

*PORTS
clk I
req I

*D_NET *1 0.00119941
*CONN
*I *4:A I *D sg13g2_buf_1
*END

*D_NET *2 0.0021
*END

*D_NET req 0.0005
*END
"""
