* both column loads in one cell: the cs side on line_d, the cg side on out_cg
.subckt load_pair out_cs out_cg vlr vcmfb vbpc en_cs enb_cs en_cg enb_cg byp trim0 trim0b trim1 trim1b
+ trim2 trim2b trim3 trim3b trim4 trim4b trim5 trim5b half halfb vdda vss
xcs out_cs vlr vcmfb vbpc en_cs enb_cs byp trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ trim4 trim4b trim5 trim5b half halfb vdda vss load
xcg out_cg vlr vcmfb vbpc en_cg enb_cg byp trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ trim4 trim4b trim5 trim5b half halfb vdda vss load
.ends
