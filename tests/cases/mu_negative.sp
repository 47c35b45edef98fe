* Amplifier with feedback and a negative resistance across its output at code 4
.param code=0
vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 0 portnum 2 z0 50
vport3 out 0 dc 0 ac 0 portnum 3 z0 50
rin inp inn 120
rcp inp 0 1k
rcn inn 0 1k
gm 0 out inp inn 0.05
rout out 0 40
rfeed out inp 2k
* -30 Ohm at code 4, an open at code 0
gneg out 0 out 0 {-code / 4 / 30}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 4
  alterparam code=$code
  reset
  sp dec 5 10meg 10g
  wrdata mu_code{$code}.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
end
.endc
.end
