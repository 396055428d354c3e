* ----------------------------------------------------------------------------
* channel.sp : differential package and board channel with pads
* ----------------------------------------------------------------------------
* The two lines are uncoupled, so the odd mode sees 50 ohm a line. The
* package is eight 15 ps sections and the board 140 sections of 16 ps.
.subckt channel txp txn rxp rxn vdd vss

* TX pad, positive
XE_txp    txp       vdd       vss   ch_esd

* Package, 120 ps
XPKp01    txp       pkp01     vss   ch_rlgc len=0.9375
XPKp02    pkp01     pkp02     vss   ch_rlgc len=0.9375
XPKp03    pkp02     pkp03     vss   ch_rlgc len=0.9375
XPKp04    pkp03     pkp04     vss   ch_rlgc len=0.9375
XPKp05    pkp04     pkp05     vss   ch_rlgc len=0.9375
XPKp06    pkp05     pkp06     vss   ch_rlgc len=0.9375
XPKp07    pkp06     pkp07     vss   ch_rlgc len=0.9375
XPKp08    pkp07     pkp08     vss   ch_rlgc len=0.9375

* Connector, 40 ps at 55 ohm
XSTp      pkp08     bdp000    vss   ch_step

* Board, 2.24 ns
XBDp001   bdp000    bdp001    vss   ch_rlgc
XBDp002   bdp001    bdp002    vss   ch_rlgc
XBDp003   bdp002    bdp003    vss   ch_rlgc
XBDp004   bdp003    bdp004    vss   ch_rlgc
XBDp005   bdp004    bdp005    vss   ch_rlgc
XBDp006   bdp005    bdp006    vss   ch_rlgc
XBDp007   bdp006    bdp007    vss   ch_rlgc
XBDp008   bdp007    bdp008    vss   ch_rlgc
XBDp009   bdp008    bdp009    vss   ch_rlgc
XBDp010   bdp009    bdp010    vss   ch_rlgc
XBDp011   bdp010    bdp011    vss   ch_rlgc
XBDp012   bdp011    bdp012    vss   ch_rlgc
XBDp013   bdp012    bdp013    vss   ch_rlgc
XBDp014   bdp013    bdp014    vss   ch_rlgc
XBDp015   bdp014    bdp015    vss   ch_rlgc
XBDp016   bdp015    bdp016    vss   ch_rlgc
XBDp017   bdp016    bdp017    vss   ch_rlgc
XBDp018   bdp017    bdp018    vss   ch_rlgc
XBDp019   bdp018    bdp019    vss   ch_rlgc
XBDp020   bdp019    bdp020    vss   ch_rlgc
XBDp021   bdp020    bdp021    vss   ch_rlgc
XBDp022   bdp021    bdp022    vss   ch_rlgc
XBDp023   bdp022    bdp023    vss   ch_rlgc
XBDp024   bdp023    bdp024    vss   ch_rlgc
XBDp025   bdp024    bdp025    vss   ch_rlgc
XBDp026   bdp025    bdp026    vss   ch_rlgc
XBDp027   bdp026    bdp027    vss   ch_rlgc
XBDp028   bdp027    bdp028    vss   ch_rlgc
XBDp029   bdp028    bdp029    vss   ch_rlgc
XBDp030   bdp029    bdp030    vss   ch_rlgc
XBDp031   bdp030    bdp031    vss   ch_rlgc
XBDp032   bdp031    bdp032    vss   ch_rlgc
XBDp033   bdp032    bdp033    vss   ch_rlgc
XBDp034   bdp033    bdp034    vss   ch_rlgc
XBDp035   bdp034    bdp035    vss   ch_rlgc
XBDp036   bdp035    bdp036    vss   ch_rlgc
XBDp037   bdp036    bdp037    vss   ch_rlgc
XBDp038   bdp037    bdp038    vss   ch_rlgc
XBDp039   bdp038    bdp039    vss   ch_rlgc
XBDp040   bdp039    bdp040    vss   ch_rlgc
XBDp041   bdp040    bdp041    vss   ch_rlgc
XBDp042   bdp041    bdp042    vss   ch_rlgc
XBDp043   bdp042    bdp043    vss   ch_rlgc
XBDp044   bdp043    bdp044    vss   ch_rlgc
XBDp045   bdp044    bdp045    vss   ch_rlgc
XBDp046   bdp045    bdp046    vss   ch_rlgc
XBDp047   bdp046    bdp047    vss   ch_rlgc
XBDp048   bdp047    bdp048    vss   ch_rlgc
XBDp049   bdp048    bdp049    vss   ch_rlgc
XBDp050   bdp049    bdp050    vss   ch_rlgc
XBDp051   bdp050    bdp051    vss   ch_rlgc
XBDp052   bdp051    bdp052    vss   ch_rlgc
XBDp053   bdp052    bdp053    vss   ch_rlgc
XBDp054   bdp053    bdp054    vss   ch_rlgc
XBDp055   bdp054    bdp055    vss   ch_rlgc
XBDp056   bdp055    bdp056    vss   ch_rlgc
XBDp057   bdp056    bdp057    vss   ch_rlgc
XBDp058   bdp057    bdp058    vss   ch_rlgc
XBDp059   bdp058    bdp059    vss   ch_rlgc
XBDp060   bdp059    bdp060    vss   ch_rlgc
XBDp061   bdp060    bdp061    vss   ch_rlgc
XBDp062   bdp061    bdp062    vss   ch_rlgc
XBDp063   bdp062    bdp063    vss   ch_rlgc
XBDp064   bdp063    bdp064    vss   ch_rlgc
XBDp065   bdp064    bdp065    vss   ch_rlgc
XBDp066   bdp065    bdp066    vss   ch_rlgc
XBDp067   bdp066    bdp067    vss   ch_rlgc
XBDp068   bdp067    bdp068    vss   ch_rlgc
XBDp069   bdp068    bdp069    vss   ch_rlgc
XBDp070   bdp069    bdp070    vss   ch_rlgc
XBDp071   bdp070    bdp071    vss   ch_rlgc
XBDp072   bdp071    bdp072    vss   ch_rlgc
XBDp073   bdp072    bdp073    vss   ch_rlgc
XBDp074   bdp073    bdp074    vss   ch_rlgc
XBDp075   bdp074    bdp075    vss   ch_rlgc
XBDp076   bdp075    bdp076    vss   ch_rlgc
XBDp077   bdp076    bdp077    vss   ch_rlgc
XBDp078   bdp077    bdp078    vss   ch_rlgc
XBDp079   bdp078    bdp079    vss   ch_rlgc
XBDp080   bdp079    bdp080    vss   ch_rlgc
XBDp081   bdp080    bdp081    vss   ch_rlgc
XBDp082   bdp081    bdp082    vss   ch_rlgc
XBDp083   bdp082    bdp083    vss   ch_rlgc
XBDp084   bdp083    bdp084    vss   ch_rlgc
XBDp085   bdp084    bdp085    vss   ch_rlgc
XBDp086   bdp085    bdp086    vss   ch_rlgc
XBDp087   bdp086    bdp087    vss   ch_rlgc
XBDp088   bdp087    bdp088    vss   ch_rlgc
XBDp089   bdp088    bdp089    vss   ch_rlgc
XBDp090   bdp089    bdp090    vss   ch_rlgc
XBDp091   bdp090    bdp091    vss   ch_rlgc
XBDp092   bdp091    bdp092    vss   ch_rlgc
XBDp093   bdp092    bdp093    vss   ch_rlgc
XBDp094   bdp093    bdp094    vss   ch_rlgc
XBDp095   bdp094    bdp095    vss   ch_rlgc
XBDp096   bdp095    bdp096    vss   ch_rlgc
XBDp097   bdp096    bdp097    vss   ch_rlgc
XBDp098   bdp097    bdp098    vss   ch_rlgc
XBDp099   bdp098    bdp099    vss   ch_rlgc
XBDp100   bdp099    bdp100    vss   ch_rlgc
XBDp101   bdp100    bdp101    vss   ch_rlgc
XBDp102   bdp101    bdp102    vss   ch_rlgc
XBDp103   bdp102    bdp103    vss   ch_rlgc
XBDp104   bdp103    bdp104    vss   ch_rlgc
XBDp105   bdp104    bdp105    vss   ch_rlgc
XBDp106   bdp105    bdp106    vss   ch_rlgc
XBDp107   bdp106    bdp107    vss   ch_rlgc
XBDp108   bdp107    bdp108    vss   ch_rlgc
XBDp109   bdp108    bdp109    vss   ch_rlgc
XBDp110   bdp109    bdp110    vss   ch_rlgc
XBDp111   bdp110    bdp111    vss   ch_rlgc
XBDp112   bdp111    bdp112    vss   ch_rlgc
XBDp113   bdp112    bdp113    vss   ch_rlgc
XBDp114   bdp113    bdp114    vss   ch_rlgc
XBDp115   bdp114    bdp115    vss   ch_rlgc
XBDp116   bdp115    bdp116    vss   ch_rlgc
XBDp117   bdp116    bdp117    vss   ch_rlgc
XBDp118   bdp117    bdp118    vss   ch_rlgc
XBDp119   bdp118    bdp119    vss   ch_rlgc
XBDp120   bdp119    bdp120    vss   ch_rlgc
XBDp121   bdp120    bdp121    vss   ch_rlgc
XBDp122   bdp121    bdp122    vss   ch_rlgc
XBDp123   bdp122    bdp123    vss   ch_rlgc
XBDp124   bdp123    bdp124    vss   ch_rlgc
XBDp125   bdp124    bdp125    vss   ch_rlgc
XBDp126   bdp125    bdp126    vss   ch_rlgc
XBDp127   bdp126    bdp127    vss   ch_rlgc
XBDp128   bdp127    bdp128    vss   ch_rlgc
XBDp129   bdp128    bdp129    vss   ch_rlgc
XBDp130   bdp129    bdp130    vss   ch_rlgc
XBDp131   bdp130    bdp131    vss   ch_rlgc
XBDp132   bdp131    bdp132    vss   ch_rlgc
XBDp133   bdp132    bdp133    vss   ch_rlgc
XBDp134   bdp133    bdp134    vss   ch_rlgc
XBDp135   bdp134    bdp135    vss   ch_rlgc
XBDp136   bdp135    bdp136    vss   ch_rlgc
XBDp137   bdp136    bdp137    vss   ch_rlgc
XBDp138   bdp137    bdp138    vss   ch_rlgc
XBDp139   bdp138    bdp139    vss   ch_rlgc
XBDp140   bdp139    rxp       vss   ch_rlgc

* RX pad, positive
XE_rxp    rxp       vdd       vss   ch_esd

* TX pad, negative
XE_txn    txn       vdd       vss   ch_esd

* Package, 120 ps
XPKn01    txn       pkn01     vss   ch_rlgc len=0.9375
XPKn02    pkn01     pkn02     vss   ch_rlgc len=0.9375
XPKn03    pkn02     pkn03     vss   ch_rlgc len=0.9375
XPKn04    pkn03     pkn04     vss   ch_rlgc len=0.9375
XPKn05    pkn04     pkn05     vss   ch_rlgc len=0.9375
XPKn06    pkn05     pkn06     vss   ch_rlgc len=0.9375
XPKn07    pkn06     pkn07     vss   ch_rlgc len=0.9375
XPKn08    pkn07     pkn08     vss   ch_rlgc len=0.9375

* Connector, 40 ps at 55 ohm
XSTn      pkn08     bdn000    vss   ch_step

* Board, 2.24 ns
XBDn001   bdn000    bdn001    vss   ch_rlgc
XBDn002   bdn001    bdn002    vss   ch_rlgc
XBDn003   bdn002    bdn003    vss   ch_rlgc
XBDn004   bdn003    bdn004    vss   ch_rlgc
XBDn005   bdn004    bdn005    vss   ch_rlgc
XBDn006   bdn005    bdn006    vss   ch_rlgc
XBDn007   bdn006    bdn007    vss   ch_rlgc
XBDn008   bdn007    bdn008    vss   ch_rlgc
XBDn009   bdn008    bdn009    vss   ch_rlgc
XBDn010   bdn009    bdn010    vss   ch_rlgc
XBDn011   bdn010    bdn011    vss   ch_rlgc
XBDn012   bdn011    bdn012    vss   ch_rlgc
XBDn013   bdn012    bdn013    vss   ch_rlgc
XBDn014   bdn013    bdn014    vss   ch_rlgc
XBDn015   bdn014    bdn015    vss   ch_rlgc
XBDn016   bdn015    bdn016    vss   ch_rlgc
XBDn017   bdn016    bdn017    vss   ch_rlgc
XBDn018   bdn017    bdn018    vss   ch_rlgc
XBDn019   bdn018    bdn019    vss   ch_rlgc
XBDn020   bdn019    bdn020    vss   ch_rlgc
XBDn021   bdn020    bdn021    vss   ch_rlgc
XBDn022   bdn021    bdn022    vss   ch_rlgc
XBDn023   bdn022    bdn023    vss   ch_rlgc
XBDn024   bdn023    bdn024    vss   ch_rlgc
XBDn025   bdn024    bdn025    vss   ch_rlgc
XBDn026   bdn025    bdn026    vss   ch_rlgc
XBDn027   bdn026    bdn027    vss   ch_rlgc
XBDn028   bdn027    bdn028    vss   ch_rlgc
XBDn029   bdn028    bdn029    vss   ch_rlgc
XBDn030   bdn029    bdn030    vss   ch_rlgc
XBDn031   bdn030    bdn031    vss   ch_rlgc
XBDn032   bdn031    bdn032    vss   ch_rlgc
XBDn033   bdn032    bdn033    vss   ch_rlgc
XBDn034   bdn033    bdn034    vss   ch_rlgc
XBDn035   bdn034    bdn035    vss   ch_rlgc
XBDn036   bdn035    bdn036    vss   ch_rlgc
XBDn037   bdn036    bdn037    vss   ch_rlgc
XBDn038   bdn037    bdn038    vss   ch_rlgc
XBDn039   bdn038    bdn039    vss   ch_rlgc
XBDn040   bdn039    bdn040    vss   ch_rlgc
XBDn041   bdn040    bdn041    vss   ch_rlgc
XBDn042   bdn041    bdn042    vss   ch_rlgc
XBDn043   bdn042    bdn043    vss   ch_rlgc
XBDn044   bdn043    bdn044    vss   ch_rlgc
XBDn045   bdn044    bdn045    vss   ch_rlgc
XBDn046   bdn045    bdn046    vss   ch_rlgc
XBDn047   bdn046    bdn047    vss   ch_rlgc
XBDn048   bdn047    bdn048    vss   ch_rlgc
XBDn049   bdn048    bdn049    vss   ch_rlgc
XBDn050   bdn049    bdn050    vss   ch_rlgc
XBDn051   bdn050    bdn051    vss   ch_rlgc
XBDn052   bdn051    bdn052    vss   ch_rlgc
XBDn053   bdn052    bdn053    vss   ch_rlgc
XBDn054   bdn053    bdn054    vss   ch_rlgc
XBDn055   bdn054    bdn055    vss   ch_rlgc
XBDn056   bdn055    bdn056    vss   ch_rlgc
XBDn057   bdn056    bdn057    vss   ch_rlgc
XBDn058   bdn057    bdn058    vss   ch_rlgc
XBDn059   bdn058    bdn059    vss   ch_rlgc
XBDn060   bdn059    bdn060    vss   ch_rlgc
XBDn061   bdn060    bdn061    vss   ch_rlgc
XBDn062   bdn061    bdn062    vss   ch_rlgc
XBDn063   bdn062    bdn063    vss   ch_rlgc
XBDn064   bdn063    bdn064    vss   ch_rlgc
XBDn065   bdn064    bdn065    vss   ch_rlgc
XBDn066   bdn065    bdn066    vss   ch_rlgc
XBDn067   bdn066    bdn067    vss   ch_rlgc
XBDn068   bdn067    bdn068    vss   ch_rlgc
XBDn069   bdn068    bdn069    vss   ch_rlgc
XBDn070   bdn069    bdn070    vss   ch_rlgc
XBDn071   bdn070    bdn071    vss   ch_rlgc
XBDn072   bdn071    bdn072    vss   ch_rlgc
XBDn073   bdn072    bdn073    vss   ch_rlgc
XBDn074   bdn073    bdn074    vss   ch_rlgc
XBDn075   bdn074    bdn075    vss   ch_rlgc
XBDn076   bdn075    bdn076    vss   ch_rlgc
XBDn077   bdn076    bdn077    vss   ch_rlgc
XBDn078   bdn077    bdn078    vss   ch_rlgc
XBDn079   bdn078    bdn079    vss   ch_rlgc
XBDn080   bdn079    bdn080    vss   ch_rlgc
XBDn081   bdn080    bdn081    vss   ch_rlgc
XBDn082   bdn081    bdn082    vss   ch_rlgc
XBDn083   bdn082    bdn083    vss   ch_rlgc
XBDn084   bdn083    bdn084    vss   ch_rlgc
XBDn085   bdn084    bdn085    vss   ch_rlgc
XBDn086   bdn085    bdn086    vss   ch_rlgc
XBDn087   bdn086    bdn087    vss   ch_rlgc
XBDn088   bdn087    bdn088    vss   ch_rlgc
XBDn089   bdn088    bdn089    vss   ch_rlgc
XBDn090   bdn089    bdn090    vss   ch_rlgc
XBDn091   bdn090    bdn091    vss   ch_rlgc
XBDn092   bdn091    bdn092    vss   ch_rlgc
XBDn093   bdn092    bdn093    vss   ch_rlgc
XBDn094   bdn093    bdn094    vss   ch_rlgc
XBDn095   bdn094    bdn095    vss   ch_rlgc
XBDn096   bdn095    bdn096    vss   ch_rlgc
XBDn097   bdn096    bdn097    vss   ch_rlgc
XBDn098   bdn097    bdn098    vss   ch_rlgc
XBDn099   bdn098    bdn099    vss   ch_rlgc
XBDn100   bdn099    bdn100    vss   ch_rlgc
XBDn101   bdn100    bdn101    vss   ch_rlgc
XBDn102   bdn101    bdn102    vss   ch_rlgc
XBDn103   bdn102    bdn103    vss   ch_rlgc
XBDn104   bdn103    bdn104    vss   ch_rlgc
XBDn105   bdn104    bdn105    vss   ch_rlgc
XBDn106   bdn105    bdn106    vss   ch_rlgc
XBDn107   bdn106    bdn107    vss   ch_rlgc
XBDn108   bdn107    bdn108    vss   ch_rlgc
XBDn109   bdn108    bdn109    vss   ch_rlgc
XBDn110   bdn109    bdn110    vss   ch_rlgc
XBDn111   bdn110    bdn111    vss   ch_rlgc
XBDn112   bdn111    bdn112    vss   ch_rlgc
XBDn113   bdn112    bdn113    vss   ch_rlgc
XBDn114   bdn113    bdn114    vss   ch_rlgc
XBDn115   bdn114    bdn115    vss   ch_rlgc
XBDn116   bdn115    bdn116    vss   ch_rlgc
XBDn117   bdn116    bdn117    vss   ch_rlgc
XBDn118   bdn117    bdn118    vss   ch_rlgc
XBDn119   bdn118    bdn119    vss   ch_rlgc
XBDn120   bdn119    bdn120    vss   ch_rlgc
XBDn121   bdn120    bdn121    vss   ch_rlgc
XBDn122   bdn121    bdn122    vss   ch_rlgc
XBDn123   bdn122    bdn123    vss   ch_rlgc
XBDn124   bdn123    bdn124    vss   ch_rlgc
XBDn125   bdn124    bdn125    vss   ch_rlgc
XBDn126   bdn125    bdn126    vss   ch_rlgc
XBDn127   bdn126    bdn127    vss   ch_rlgc
XBDn128   bdn127    bdn128    vss   ch_rlgc
XBDn129   bdn128    bdn129    vss   ch_rlgc
XBDn130   bdn129    bdn130    vss   ch_rlgc
XBDn131   bdn130    bdn131    vss   ch_rlgc
XBDn132   bdn131    bdn132    vss   ch_rlgc
XBDn133   bdn132    bdn133    vss   ch_rlgc
XBDn134   bdn133    bdn134    vss   ch_rlgc
XBDn135   bdn134    bdn135    vss   ch_rlgc
XBDn136   bdn135    bdn136    vss   ch_rlgc
XBDn137   bdn136    bdn137    vss   ch_rlgc
XBDn138   bdn137    bdn138    vss   ch_rlgc
XBDn139   bdn138    bdn139    vss   ch_rlgc
XBDn140   bdn139    rxn       vss   ch_rlgc

* RX pad, negative
XE_rxn    rxn       vdd       vss   ch_esd

.ends channel
