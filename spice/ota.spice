.subckt ota inp inn outp outn cmc tailsource vbn vbp vbnc vbpc vsetn vsetp vdd vss
xcore inp inn outp outn cmc tailsource foldp foldn sinkp sinkn pcascp pcascn ncascp ncascn vbn vbp vdd vss ota_core

* BOOSTERS
xnboostp sinkp vsetn ncascp vbn vbp vbnc vbpc vdd vss ota_nboost
xnboostn sinkn vsetn ncascn vbn vbp vbnc vbpc vdd vss ota_nboost
xpboostp foldp vsetp pcascp vbn vbp vbnc vbpc vdd vss ota_pboost
xpboostn foldn vsetp pcascn vbn vbp vbnc vbpc vdd vss ota_pboost
.ends ota
