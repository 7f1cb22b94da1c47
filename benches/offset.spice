* ---- offset.spice : residual offset after the start-up search ----

.include $ROOT/spice/bias.spice
.include $ROOT/spice/bbamp2.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/trimdac.spice

* ---------------------------------------------------------------- supplies and bias
Vdd     vdd   0 {vdd}
Vddc    vddc  0 {vdd}
Iref    vdd   iref 10n
Xbias   iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias

* The detector and first-stage currents are held at vdd as their consumers
* would hold them.
Vhdet   ib_det  vdd 0
Vhamp1  ib_amp1 vdd 0

* ---------------------------------------------------------------- source and second stage
* Rsrc stands for the output resistance of the first baseband stage. Vsig
* stays at zero through both searches and is stepped only to read the trip
* point after the first.
Vsig    sig   vcm dc 0
Rsrc    sig   a1 1meg
Cw_a1   a1    0 5f
Xamp2   a1 a2 ref vcm clk ib_amp2 vdd 0 bbamp2
Cw_a2   a2    0 5f
Cw_ref  ref   0 5f

* ---------------------------------------------------------------- device under test
Xcmp    a2 ref clk dout xp xn ib_cmp vddc 0 strongarm
Xdac    xp xn code5 code4 code3 code2 code1 code0 vddc 0 trimdac
Cload   dout  0 2f                         ; logic flop input

* The SR latch has no preferred state at the operating point, so it starts
* cleared.
.ic v(dout)=0

* The bleeds run at a few pA, so with the default 1 pS gmin the stepping
* fails at ss_cold and the transient operating point can start vcm near
* 0.26 V (sample 8 found none). A smaller gmin finds the operating point.
.option gmin=1e-15
.nodeset v(vcm)={vdd/2} v(a2)={vdd/2} v(ref)={vdd/2}

* ---------------------------------------------------------------- schedule
* clk rises at 4.49 us + 5k (decision k) and falls 2.5 us later, where the
* logic samples dout. rst_n is released in the middle of the clock-low
* phase after the settling slots, and the one-slot logic image is done ten
* falling edges later. Six slots then read the trip point at the null code.
* A second search, with the datasheet threshold of 10 codes on the pins,
* follows one slot of reset.
*
* The logic waits 64 slots before its search in silicon and one in the
* image, so the bench settles 30 slots ahead of it. a2 - ref settles with a
* time constant of about 38 us at ss_cold, and after 10 slots it still
* drifted 2 to 6 mV over the search.
.param settle   = 30
.param nread    = 6
.param t_rel    = {3.24u + 5u*settle}
.param t_search = {4.49u + 5u*settle}
.param t_rst2   = {3.24u + 5u*(settle + 11 + nread)}
.param t_rel2   = {t_rst2 + 5u}

Vclk    clks  0 pulse(0 {vdd_dig} 4.49u 20n 20n 2.48u 5u)
Rclk    clks  clk 1k
Vrst    rst_n 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vdd_dig} {t_rst2} {vdd_dig} {t_rst2+20n} 0
+                {t_rel2} 0 {t_rel2+20n} {vdd_dig})
Vthr5   thr5  0 0
Vthr4   thr4  0 0
Vthr3   thr3  0 pwl(0 0 {t_rst2+1u} 0 {t_rst2+1.02u} {vdd_dig})
Vthr2   thr2  0 0
Vthr1   thr1  0 pwl(0 0 {t_rst2+1u} 0 {t_rst2+1.02u} {vdd_dig})
Vthr0   thr0  0 0

* ---------------------------------------------------------------- search logic
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search_nowait"]
aadc [thr5 thr4 thr3 thr2 thr1 thr0 dout rst_n clk] [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] inbridge
.model inbridge adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=1n fall_delay=1n
alogic [d_thr5 d_thr4 d_thr3 d_thr2 d_thr1 d_thr0 d_comp d_rst d_clk] [d_sat d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] trimlogic
adac [d_sat d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [sat done logic5 logic4 logic3 logic2 logic1 logic0] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd_dig} t_rise=20n t_fall=20n

* ---------------------------------------------------------------- code pins
Rlog5   logic5 code5 1k                    ; routing from the logic
Rlog4   logic4 code4 1k
Rlog3   logic3 code3 1k
Rlog2   logic2 code2 1k
Rlog1   logic1 code1 1k
Rlog0   logic0 code0 1k

* ---------------------------------------------------------------- step bounds
.include $ROOT/benches/clockbreak.spice

* The trip readout drives the comparator to within microvolts of its trip
* point, where regeneration can run past the 1.3 us of the shared comb
* (ss_cold sample 11 stopped 1.55 us after a rise). Vlate continues the 5 ns
* comb to the clock fall in the six readout slots, which start at 209.49 us
* with 30 settling slots.
* Points from: python3 -c "print(' '.join('%dn %s' % (t, '0.001' if i % 2 else '0') for i, t in
* enumerate(t for k in range(6) for t in range(209490 + 5000*k + 1305, 209490 + 5000*k + 2501, 5))))"
Vlate   late  0 pwl(0 0
+ 210795n 0 210800n 0.001 210805n 0 210810n 0.001 210815n 0 210820n 0.001 210825n 0 210830n 0.001
+ 210835n 0 210840n 0.001 210845n 0 210850n 0.001 210855n 0 210860n 0.001 210865n 0 210870n 0.001
+ 210875n 0 210880n 0.001 210885n 0 210890n 0.001 210895n 0 210900n 0.001 210905n 0 210910n 0.001
+ 210915n 0 210920n 0.001 210925n 0 210930n 0.001 210935n 0 210940n 0.001 210945n 0 210950n 0.001
+ 210955n 0 210960n 0.001 210965n 0 210970n 0.001 210975n 0 210980n 0.001 210985n 0 210990n 0.001
+ 210995n 0 211000n 0.001 211005n 0 211010n 0.001 211015n 0 211020n 0.001 211025n 0 211030n 0.001
+ 211035n 0 211040n 0.001 211045n 0 211050n 0.001 211055n 0 211060n 0.001 211065n 0 211070n 0.001
+ 211075n 0 211080n 0.001 211085n 0 211090n 0.001 211095n 0 211100n 0.001 211105n 0 211110n 0.001
+ 211115n 0 211120n 0.001 211125n 0 211130n 0.001 211135n 0 211140n 0.001 211145n 0 211150n 0.001
+ 211155n 0 211160n 0.001 211165n 0 211170n 0.001 211175n 0 211180n 0.001 211185n 0 211190n 0.001
+ 211195n 0 211200n 0.001 211205n 0 211210n 0.001 211215n 0 211220n 0.001 211225n 0 211230n 0.001
+ 211235n 0 211240n 0.001 211245n 0 211250n 0.001 211255n 0 211260n 0.001 211265n 0 211270n 0.001
+ 211275n 0 211280n 0.001 211285n 0 211290n 0.001 211295n 0 211300n 0.001 211305n 0 211310n 0.001
+ 211315n 0 211320n 0.001 211325n 0 211330n 0.001 211335n 0 211340n 0.001 211345n 0 211350n 0.001
+ 211355n 0 211360n 0.001 211365n 0 211370n 0.001 211375n 0 211380n 0.001 211385n 0 211390n 0.001
+ 211395n 0 211400n 0.001 211405n 0 211410n 0.001 211415n 0 211420n 0.001 211425n 0 211430n 0.001
+ 211435n 0 211440n 0.001 211445n 0 211450n 0.001 211455n 0 211460n 0.001 211465n 0 211470n 0.001
+ 211475n 0 211480n 0.001 211485n 0 211490n 0.001 211495n 0 211500n 0.001 211505n 0 211510n 0.001
+ 211515n 0 211520n 0.001 211525n 0 211530n 0.001 211535n 0 211540n 0.001 211545n 0 211550n 0.001
+ 211555n 0 211560n 0.001 211565n 0 211570n 0.001 211575n 0 211580n 0.001 211585n 0 211590n 0.001
+ 211595n 0 211600n 0.001 211605n 0 211610n 0.001 211615n 0 211620n 0.001 211625n 0 211630n 0.001
+ 211635n 0 211640n 0.001 211645n 0 211650n 0.001 211655n 0 211660n 0.001 211665n 0 211670n 0.001
+ 211675n 0 211680n 0.001 211685n 0 211690n 0.001 211695n 0 211700n 0.001 211705n 0 211710n 0.001
+ 211715n 0 211720n 0.001 211725n 0 211730n 0.001 211735n 0 211740n 0.001 211745n 0 211750n 0.001
+ 211755n 0 211760n 0.001 211765n 0 211770n 0.001 211775n 0 211780n 0.001 211785n 0 211790n 0.001
+ 211795n 0 211800n 0.001 211805n 0 211810n 0.001 211815n 0 211820n 0.001 211825n 0 211830n 0.001
+ 211835n 0 211840n 0.001 211845n 0 211850n 0.001 211855n 0 211860n 0.001 211865n 0 211870n 0.001
+ 211875n 0 211880n 0.001 211885n 0 211890n 0.001 211895n 0 211900n 0.001 211905n 0 211910n 0.001
+ 211915n 0 211920n 0.001 211925n 0 211930n 0.001 211935n 0 211940n 0.001 211945n 0 211950n 0.001
+ 211955n 0 211960n 0.001 211965n 0 211970n 0.001 211975n 0 211980n 0.001 211985n 0 211990n 0.001
+ 215795n 0 215800n 0.001 215805n 0 215810n 0.001 215815n 0 215820n 0.001 215825n 0 215830n 0.001
+ 215835n 0 215840n 0.001 215845n 0 215850n 0.001 215855n 0 215860n 0.001 215865n 0 215870n 0.001
+ 215875n 0 215880n 0.001 215885n 0 215890n 0.001 215895n 0 215900n 0.001 215905n 0 215910n 0.001
+ 215915n 0 215920n 0.001 215925n 0 215930n 0.001 215935n 0 215940n 0.001 215945n 0 215950n 0.001
+ 215955n 0 215960n 0.001 215965n 0 215970n 0.001 215975n 0 215980n 0.001 215985n 0 215990n 0.001
+ 215995n 0 216000n 0.001 216005n 0 216010n 0.001 216015n 0 216020n 0.001 216025n 0 216030n 0.001
+ 216035n 0 216040n 0.001 216045n 0 216050n 0.001 216055n 0 216060n 0.001 216065n 0 216070n 0.001
+ 216075n 0 216080n 0.001 216085n 0 216090n 0.001 216095n 0 216100n 0.001 216105n 0 216110n 0.001
+ 216115n 0 216120n 0.001 216125n 0 216130n 0.001 216135n 0 216140n 0.001 216145n 0 216150n 0.001
+ 216155n 0 216160n 0.001 216165n 0 216170n 0.001 216175n 0 216180n 0.001 216185n 0 216190n 0.001
+ 216195n 0 216200n 0.001 216205n 0 216210n 0.001 216215n 0 216220n 0.001 216225n 0 216230n 0.001
+ 216235n 0 216240n 0.001 216245n 0 216250n 0.001 216255n 0 216260n 0.001 216265n 0 216270n 0.001
+ 216275n 0 216280n 0.001 216285n 0 216290n 0.001 216295n 0 216300n 0.001 216305n 0 216310n 0.001
+ 216315n 0 216320n 0.001 216325n 0 216330n 0.001 216335n 0 216340n 0.001 216345n 0 216350n 0.001
+ 216355n 0 216360n 0.001 216365n 0 216370n 0.001 216375n 0 216380n 0.001 216385n 0 216390n 0.001
+ 216395n 0 216400n 0.001 216405n 0 216410n 0.001 216415n 0 216420n 0.001 216425n 0 216430n 0.001
+ 216435n 0 216440n 0.001 216445n 0 216450n 0.001 216455n 0 216460n 0.001 216465n 0 216470n 0.001
+ 216475n 0 216480n 0.001 216485n 0 216490n 0.001 216495n 0 216500n 0.001 216505n 0 216510n 0.001
+ 216515n 0 216520n 0.001 216525n 0 216530n 0.001 216535n 0 216540n 0.001 216545n 0 216550n 0.001
+ 216555n 0 216560n 0.001 216565n 0 216570n 0.001 216575n 0 216580n 0.001 216585n 0 216590n 0.001
+ 216595n 0 216600n 0.001 216605n 0 216610n 0.001 216615n 0 216620n 0.001 216625n 0 216630n 0.001
+ 216635n 0 216640n 0.001 216645n 0 216650n 0.001 216655n 0 216660n 0.001 216665n 0 216670n 0.001
+ 216675n 0 216680n 0.001 216685n 0 216690n 0.001 216695n 0 216700n 0.001 216705n 0 216710n 0.001
+ 216715n 0 216720n 0.001 216725n 0 216730n 0.001 216735n 0 216740n 0.001 216745n 0 216750n 0.001
+ 216755n 0 216760n 0.001 216765n 0 216770n 0.001 216775n 0 216780n 0.001 216785n 0 216790n 0.001
+ 216795n 0 216800n 0.001 216805n 0 216810n 0.001 216815n 0 216820n 0.001 216825n 0 216830n 0.001
+ 216835n 0 216840n 0.001 216845n 0 216850n 0.001 216855n 0 216860n 0.001 216865n 0 216870n 0.001
+ 216875n 0 216880n 0.001 216885n 0 216890n 0.001 216895n 0 216900n 0.001 216905n 0 216910n 0.001
+ 216915n 0 216920n 0.001 216925n 0 216930n 0.001 216935n 0 216940n 0.001 216945n 0 216950n 0.001
+ 216955n 0 216960n 0.001 216965n 0 216970n 0.001 216975n 0 216980n 0.001 216985n 0 216990n 0.001
+ 220795n 0 220800n 0.001 220805n 0 220810n 0.001 220815n 0 220820n 0.001 220825n 0 220830n 0.001
+ 220835n 0 220840n 0.001 220845n 0 220850n 0.001 220855n 0 220860n 0.001 220865n 0 220870n 0.001
+ 220875n 0 220880n 0.001 220885n 0 220890n 0.001 220895n 0 220900n 0.001 220905n 0 220910n 0.001
+ 220915n 0 220920n 0.001 220925n 0 220930n 0.001 220935n 0 220940n 0.001 220945n 0 220950n 0.001
+ 220955n 0 220960n 0.001 220965n 0 220970n 0.001 220975n 0 220980n 0.001 220985n 0 220990n 0.001
+ 220995n 0 221000n 0.001 221005n 0 221010n 0.001 221015n 0 221020n 0.001 221025n 0 221030n 0.001
+ 221035n 0 221040n 0.001 221045n 0 221050n 0.001 221055n 0 221060n 0.001 221065n 0 221070n 0.001
+ 221075n 0 221080n 0.001 221085n 0 221090n 0.001 221095n 0 221100n 0.001 221105n 0 221110n 0.001
+ 221115n 0 221120n 0.001 221125n 0 221130n 0.001 221135n 0 221140n 0.001 221145n 0 221150n 0.001
+ 221155n 0 221160n 0.001 221165n 0 221170n 0.001 221175n 0 221180n 0.001 221185n 0 221190n 0.001
+ 221195n 0 221200n 0.001 221205n 0 221210n 0.001 221215n 0 221220n 0.001 221225n 0 221230n 0.001
+ 221235n 0 221240n 0.001 221245n 0 221250n 0.001 221255n 0 221260n 0.001 221265n 0 221270n 0.001
+ 221275n 0 221280n 0.001 221285n 0 221290n 0.001 221295n 0 221300n 0.001 221305n 0 221310n 0.001
+ 221315n 0 221320n 0.001 221325n 0 221330n 0.001 221335n 0 221340n 0.001 221345n 0 221350n 0.001
+ 221355n 0 221360n 0.001 221365n 0 221370n 0.001 221375n 0 221380n 0.001 221385n 0 221390n 0.001
+ 221395n 0 221400n 0.001 221405n 0 221410n 0.001 221415n 0 221420n 0.001 221425n 0 221430n 0.001
+ 221435n 0 221440n 0.001 221445n 0 221450n 0.001 221455n 0 221460n 0.001 221465n 0 221470n 0.001
+ 221475n 0 221480n 0.001 221485n 0 221490n 0.001 221495n 0 221500n 0.001 221505n 0 221510n 0.001
+ 221515n 0 221520n 0.001 221525n 0 221530n 0.001 221535n 0 221540n 0.001 221545n 0 221550n 0.001
+ 221555n 0 221560n 0.001 221565n 0 221570n 0.001 221575n 0 221580n 0.001 221585n 0 221590n 0.001
+ 221595n 0 221600n 0.001 221605n 0 221610n 0.001 221615n 0 221620n 0.001 221625n 0 221630n 0.001
+ 221635n 0 221640n 0.001 221645n 0 221650n 0.001 221655n 0 221660n 0.001 221665n 0 221670n 0.001
+ 221675n 0 221680n 0.001 221685n 0 221690n 0.001 221695n 0 221700n 0.001 221705n 0 221710n 0.001
+ 221715n 0 221720n 0.001 221725n 0 221730n 0.001 221735n 0 221740n 0.001 221745n 0 221750n 0.001
+ 221755n 0 221760n 0.001 221765n 0 221770n 0.001 221775n 0 221780n 0.001 221785n 0 221790n 0.001
+ 221795n 0 221800n 0.001 221805n 0 221810n 0.001 221815n 0 221820n 0.001 221825n 0 221830n 0.001
+ 221835n 0 221840n 0.001 221845n 0 221850n 0.001 221855n 0 221860n 0.001 221865n 0 221870n 0.001
+ 221875n 0 221880n 0.001 221885n 0 221890n 0.001 221895n 0 221900n 0.001 221905n 0 221910n 0.001
+ 221915n 0 221920n 0.001 221925n 0 221930n 0.001 221935n 0 221940n 0.001 221945n 0 221950n 0.001
+ 221955n 0 221960n 0.001 221965n 0 221970n 0.001 221975n 0 221980n 0.001 221985n 0 221990n 0.001
+ 225795n 0 225800n 0.001 225805n 0 225810n 0.001 225815n 0 225820n 0.001 225825n 0 225830n 0.001
+ 225835n 0 225840n 0.001 225845n 0 225850n 0.001 225855n 0 225860n 0.001 225865n 0 225870n 0.001
+ 225875n 0 225880n 0.001 225885n 0 225890n 0.001 225895n 0 225900n 0.001 225905n 0 225910n 0.001
+ 225915n 0 225920n 0.001 225925n 0 225930n 0.001 225935n 0 225940n 0.001 225945n 0 225950n 0.001
+ 225955n 0 225960n 0.001 225965n 0 225970n 0.001 225975n 0 225980n 0.001 225985n 0 225990n 0.001
+ 225995n 0 226000n 0.001 226005n 0 226010n 0.001 226015n 0 226020n 0.001 226025n 0 226030n 0.001
+ 226035n 0 226040n 0.001 226045n 0 226050n 0.001 226055n 0 226060n 0.001 226065n 0 226070n 0.001
+ 226075n 0 226080n 0.001 226085n 0 226090n 0.001 226095n 0 226100n 0.001 226105n 0 226110n 0.001
+ 226115n 0 226120n 0.001 226125n 0 226130n 0.001 226135n 0 226140n 0.001 226145n 0 226150n 0.001
+ 226155n 0 226160n 0.001 226165n 0 226170n 0.001 226175n 0 226180n 0.001 226185n 0 226190n 0.001
+ 226195n 0 226200n 0.001 226205n 0 226210n 0.001 226215n 0 226220n 0.001 226225n 0 226230n 0.001
+ 226235n 0 226240n 0.001 226245n 0 226250n 0.001 226255n 0 226260n 0.001 226265n 0 226270n 0.001
+ 226275n 0 226280n 0.001 226285n 0 226290n 0.001 226295n 0 226300n 0.001 226305n 0 226310n 0.001
+ 226315n 0 226320n 0.001 226325n 0 226330n 0.001 226335n 0 226340n 0.001 226345n 0 226350n 0.001
+ 226355n 0 226360n 0.001 226365n 0 226370n 0.001 226375n 0 226380n 0.001 226385n 0 226390n 0.001
+ 226395n 0 226400n 0.001 226405n 0 226410n 0.001 226415n 0 226420n 0.001 226425n 0 226430n 0.001
+ 226435n 0 226440n 0.001 226445n 0 226450n 0.001 226455n 0 226460n 0.001 226465n 0 226470n 0.001
+ 226475n 0 226480n 0.001 226485n 0 226490n 0.001 226495n 0 226500n 0.001 226505n 0 226510n 0.001
+ 226515n 0 226520n 0.001 226525n 0 226530n 0.001 226535n 0 226540n 0.001 226545n 0 226550n 0.001
+ 226555n 0 226560n 0.001 226565n 0 226570n 0.001 226575n 0 226580n 0.001 226585n 0 226590n 0.001
+ 226595n 0 226600n 0.001 226605n 0 226610n 0.001 226615n 0 226620n 0.001 226625n 0 226630n 0.001
+ 226635n 0 226640n 0.001 226645n 0 226650n 0.001 226655n 0 226660n 0.001 226665n 0 226670n 0.001
+ 226675n 0 226680n 0.001 226685n 0 226690n 0.001 226695n 0 226700n 0.001 226705n 0 226710n 0.001
+ 226715n 0 226720n 0.001 226725n 0 226730n 0.001 226735n 0 226740n 0.001 226745n 0 226750n 0.001
+ 226755n 0 226760n 0.001 226765n 0 226770n 0.001 226775n 0 226780n 0.001 226785n 0 226790n 0.001
+ 226795n 0 226800n 0.001 226805n 0 226810n 0.001 226815n 0 226820n 0.001 226825n 0 226830n 0.001
+ 226835n 0 226840n 0.001 226845n 0 226850n 0.001 226855n 0 226860n 0.001 226865n 0 226870n 0.001
+ 226875n 0 226880n 0.001 226885n 0 226890n 0.001 226895n 0 226900n 0.001 226905n 0 226910n 0.001
+ 226915n 0 226920n 0.001 226925n 0 226930n 0.001 226935n 0 226940n 0.001 226945n 0 226950n 0.001
+ 226955n 0 226960n 0.001 226965n 0 226970n 0.001 226975n 0 226980n 0.001 226985n 0 226990n 0.001
+ 230795n 0 230800n 0.001 230805n 0 230810n 0.001 230815n 0 230820n 0.001 230825n 0 230830n 0.001
+ 230835n 0 230840n 0.001 230845n 0 230850n 0.001 230855n 0 230860n 0.001 230865n 0 230870n 0.001
+ 230875n 0 230880n 0.001 230885n 0 230890n 0.001 230895n 0 230900n 0.001 230905n 0 230910n 0.001
+ 230915n 0 230920n 0.001 230925n 0 230930n 0.001 230935n 0 230940n 0.001 230945n 0 230950n 0.001
+ 230955n 0 230960n 0.001 230965n 0 230970n 0.001 230975n 0 230980n 0.001 230985n 0 230990n 0.001
+ 230995n 0 231000n 0.001 231005n 0 231010n 0.001 231015n 0 231020n 0.001 231025n 0 231030n 0.001
+ 231035n 0 231040n 0.001 231045n 0 231050n 0.001 231055n 0 231060n 0.001 231065n 0 231070n 0.001
+ 231075n 0 231080n 0.001 231085n 0 231090n 0.001 231095n 0 231100n 0.001 231105n 0 231110n 0.001
+ 231115n 0 231120n 0.001 231125n 0 231130n 0.001 231135n 0 231140n 0.001 231145n 0 231150n 0.001
+ 231155n 0 231160n 0.001 231165n 0 231170n 0.001 231175n 0 231180n 0.001 231185n 0 231190n 0.001
+ 231195n 0 231200n 0.001 231205n 0 231210n 0.001 231215n 0 231220n 0.001 231225n 0 231230n 0.001
+ 231235n 0 231240n 0.001 231245n 0 231250n 0.001 231255n 0 231260n 0.001 231265n 0 231270n 0.001
+ 231275n 0 231280n 0.001 231285n 0 231290n 0.001 231295n 0 231300n 0.001 231305n 0 231310n 0.001
+ 231315n 0 231320n 0.001 231325n 0 231330n 0.001 231335n 0 231340n 0.001 231345n 0 231350n 0.001
+ 231355n 0 231360n 0.001 231365n 0 231370n 0.001 231375n 0 231380n 0.001 231385n 0 231390n 0.001
+ 231395n 0 231400n 0.001 231405n 0 231410n 0.001 231415n 0 231420n 0.001 231425n 0 231430n 0.001
+ 231435n 0 231440n 0.001 231445n 0 231450n 0.001 231455n 0 231460n 0.001 231465n 0 231470n 0.001
+ 231475n 0 231480n 0.001 231485n 0 231490n 0.001 231495n 0 231500n 0.001 231505n 0 231510n 0.001
+ 231515n 0 231520n 0.001 231525n 0 231530n 0.001 231535n 0 231540n 0.001 231545n 0 231550n 0.001
+ 231555n 0 231560n 0.001 231565n 0 231570n 0.001 231575n 0 231580n 0.001 231585n 0 231590n 0.001
+ 231595n 0 231600n 0.001 231605n 0 231610n 0.001 231615n 0 231620n 0.001 231625n 0 231630n 0.001
+ 231635n 0 231640n 0.001 231645n 0 231650n 0.001 231655n 0 231660n 0.001 231665n 0 231670n 0.001
+ 231675n 0 231680n 0.001 231685n 0 231690n 0.001 231695n 0 231700n 0.001 231705n 0 231710n 0.001
+ 231715n 0 231720n 0.001 231725n 0 231730n 0.001 231735n 0 231740n 0.001 231745n 0 231750n 0.001
+ 231755n 0 231760n 0.001 231765n 0 231770n 0.001 231775n 0 231780n 0.001 231785n 0 231790n 0.001
+ 231795n 0 231800n 0.001 231805n 0 231810n 0.001 231815n 0 231820n 0.001 231825n 0 231830n 0.001
+ 231835n 0 231840n 0.001 231845n 0 231850n 0.001 231855n 0 231860n 0.001 231865n 0 231870n 0.001
+ 231875n 0 231880n 0.001 231885n 0 231890n 0.001 231895n 0 231900n 0.001 231905n 0 231910n 0.001
+ 231915n 0 231920n 0.001 231925n 0 231930n 0.001 231935n 0 231940n 0.001 231945n 0 231950n 0.001
+ 231955n 0 231960n 0.001 231965n 0 231970n 0.001 231975n 0 231980n 0.001 231985n 0 231990n 0.001
+ 235795n 0 235800n 0.001 235805n 0 235810n 0.001 235815n 0 235820n 0.001 235825n 0 235830n 0.001
+ 235835n 0 235840n 0.001 235845n 0 235850n 0.001 235855n 0 235860n 0.001 235865n 0 235870n 0.001
+ 235875n 0 235880n 0.001 235885n 0 235890n 0.001 235895n 0 235900n 0.001 235905n 0 235910n 0.001
+ 235915n 0 235920n 0.001 235925n 0 235930n 0.001 235935n 0 235940n 0.001 235945n 0 235950n 0.001
+ 235955n 0 235960n 0.001 235965n 0 235970n 0.001 235975n 0 235980n 0.001 235985n 0 235990n 0.001
+ 235995n 0 236000n 0.001 236005n 0 236010n 0.001 236015n 0 236020n 0.001 236025n 0 236030n 0.001
+ 236035n 0 236040n 0.001 236045n 0 236050n 0.001 236055n 0 236060n 0.001 236065n 0 236070n 0.001
+ 236075n 0 236080n 0.001 236085n 0 236090n 0.001 236095n 0 236100n 0.001 236105n 0 236110n 0.001
+ 236115n 0 236120n 0.001 236125n 0 236130n 0.001 236135n 0 236140n 0.001 236145n 0 236150n 0.001
+ 236155n 0 236160n 0.001 236165n 0 236170n 0.001 236175n 0 236180n 0.001 236185n 0 236190n 0.001
+ 236195n 0 236200n 0.001 236205n 0 236210n 0.001 236215n 0 236220n 0.001 236225n 0 236230n 0.001
+ 236235n 0 236240n 0.001 236245n 0 236250n 0.001 236255n 0 236260n 0.001 236265n 0 236270n 0.001
+ 236275n 0 236280n 0.001 236285n 0 236290n 0.001 236295n 0 236300n 0.001 236305n 0 236310n 0.001
+ 236315n 0 236320n 0.001 236325n 0 236330n 0.001 236335n 0 236340n 0.001 236345n 0 236350n 0.001
+ 236355n 0 236360n 0.001 236365n 0 236370n 0.001 236375n 0 236380n 0.001 236385n 0 236390n 0.001
+ 236395n 0 236400n 0.001 236405n 0 236410n 0.001 236415n 0 236420n 0.001 236425n 0 236430n 0.001
+ 236435n 0 236440n 0.001 236445n 0 236450n 0.001 236455n 0 236460n 0.001 236465n 0 236470n 0.001
+ 236475n 0 236480n 0.001 236485n 0 236490n 0.001 236495n 0 236500n 0.001 236505n 0 236510n 0.001
+ 236515n 0 236520n 0.001 236525n 0 236530n 0.001 236535n 0 236540n 0.001 236545n 0 236550n 0.001
+ 236555n 0 236560n 0.001 236565n 0 236570n 0.001 236575n 0 236580n 0.001 236585n 0 236590n 0.001
+ 236595n 0 236600n 0.001 236605n 0 236610n 0.001 236615n 0 236620n 0.001 236625n 0 236630n 0.001
+ 236635n 0 236640n 0.001 236645n 0 236650n 0.001 236655n 0 236660n 0.001 236665n 0 236670n 0.001
+ 236675n 0 236680n 0.001 236685n 0 236690n 0.001 236695n 0 236700n 0.001 236705n 0 236710n 0.001
+ 236715n 0 236720n 0.001 236725n 0 236730n 0.001 236735n 0 236740n 0.001 236745n 0 236750n 0.001
+ 236755n 0 236760n 0.001 236765n 0 236770n 0.001 236775n 0 236780n 0.001 236785n 0 236790n 0.001
+ 236795n 0 236800n 0.001 236805n 0 236810n 0.001 236815n 0 236820n 0.001 236825n 0 236830n 0.001
+ 236835n 0 236840n 0.001 236845n 0 236850n 0.001 236855n 0 236860n 0.001 236865n 0 236870n 0.001
+ 236875n 0 236880n 0.001 236885n 0 236890n 0.001 236895n 0 236900n 0.001 236905n 0 236910n 0.001
+ 236915n 0 236920n 0.001 236925n 0 236930n 0.001 236935n 0 236940n 0.001 236945n 0 236950n 0.001
+ 236955n 0 236960n 0.001 236965n 0 236970n 0.001 236975n 0 236980n 0.001 236985n 0 236990n 0.001
+ 240000n 0)
Rlate   late  0 1k

.control
set num_threads=1
set noinit
option method=gear
option itl4=50

save v(a2) v(ref) v(vdd) v(dout) v(done) v(sat) v(xcmp.en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* ---------------------------------------------------------------- start-up search
* settle, nread and the times below must follow the schedule parameters.
let period = 5e-6
let lead = 3.4e-6
let settle = 30
let nread = 6
let first = 4.49e-6 + (settle + 11)*period
let tstop = 3.24e-6 + (settle + 12 + nread)*period + 55e-6
let tfirst = first - lead
stop when time > $&tfirst
tran 100n $&tstop 0 100n
let tlast = time[length(time) - 1]
if tlast < tfirst
  echo "offset: the transient stopped at $&tlast s"
  quit 1
end

let vhigh = v(vdd)[0]
let half = vhigh/2
let tdone = 0
meas tran tdone when v(done)=$&half rise=1
if tdone < 1e-9
  echo "offset: the search did not finish"
  quit 1
end
if tdone > tfirst
  echo "offset: the search finished too late for the trip readout"
  quit 1
end
let word = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
meas tran code find word at=$&tfirst
meas tran satlevel find v(sat) at=$&tfirst

* The search read the six decisions ahead of the edge where done rose. Each
* decision sees the mean differential a2 - ref from its clock edge until the
* tail enable falls. The rest level of the search is the mean over the six,
* and its drift over the search shows whether the second stage had settled.
let diff = v(a2) - v(ref)
let seen = vector(6)
let k = 0
while k < 6
  let trise = 4.49e-6 + period*floor((tdone - 4.49e-6)/period) - period*k
  meas tran tlatch when v(xcmp.en)=$&half fall=1 from=$&trise
  let tsettled = trise + 20e-9
  meas tran dk avg diff from=$&tsettled to=$&tlatch
  let seen[k] = dk
  let k = k + 1
end
let rest = mean(seen)
let drift = seen[0] - seen[5]

* ---------------------------------------------------------------- trip point at the null code
* The readout bisects the source voltage and keeps the bracket in terms of
* the differential each decision saw. The source is stepped 1.6 us after
* each rise, once the decision has latched, and held. The second decision
* steps 1 mV towards the trip point and gives the gain. Steps sized from a
* model of a2 oscillated at ss_cold, because each decision leaves an
* offset on a2 that depends on its outcome and decays before the next one.
let drive = 0
let gain = 0
let dfirst = 0
let dfired = 0
let dquiet = 0
let fknown = 0
let qknown = 0
let lo = 0
let hi = 0
let loknown = 0
let hiknown = 0
let count = 0
while count < nread
  if count = 1
    let drive = -1e-3
    if fknown = 1
      let drive = 1e-3
    end
  end
  if count > 1
    if fknown = 0
      let drive = dquiet + 1e-3/gain
    else
      if qknown = 0
        let drive = dfired - 1e-3/gain
      else
        let drive = (dfired + dquiet)/2
      end
    end
  end
  alter vsig dc = $&drive
  let tnext = first + (count + 1)*period - lead
  delete all
  stop when time > $&tnext
  resume
  let tlast = time[length(time) - 1]
  if tlast < tnext
    echo "offset: the transient stopped at $&tlast s"
    quit 1
  end

  let tfrom = first + count*period
  let tsettled = tfrom + 20e-9
  let tread = tnext - 0.05e-6
  let tcheck = tnext - 0.1e-6
  meas tran en_open find v(xcmp.en) at=$&tcheck

* Near the trip point regeneration can outlast the step time. The drive is
* then held until just ahead of the clock fall, where the logic samples
* dout, and a decision still open there is taken as the trip point itself.
  let open_decision = 0
  if en_open > half
    let tread = tfrom + 2.48e-6
    delete all
    stop when time > $&tread
    resume
    let tlast = time[length(time) - 1]
    if tlast < tread
      echo "offset: the transient stopped at $&tlast s"
      quit 1
    end
    let tcheck = tread - 0.02e-6
    meas tran en_open find v(xcmp.en) at=$&tcheck
    if en_open > half
      let open_decision = 1
    end
  end
  let diff = v(a2) - v(ref)
  if open_decision = 1
    meas tran dnow avg diff from=$&tsettled to=$&tcheck
    let fired = 0
  else
    meas tran tlatch when v(xcmp.en)=$&half fall=1 from=$&tfrom
    meas tran dnow avg diff from=$&tsettled to=$&tlatch
    meas tran fired find v(dout) at=$&tread
  end
  if count = 0
    let dfirst = dnow
  end
  if count = 1
    let gain = (dnow - dfirst)/drive
    if gain > -0.5
      echo "offset: the source does not reach the comparator"
      quit 1
    end
  end
  if open_decision = 1
    echo "offset: decision $&count still open at the clock fall, taken as the trip point"
    let dfired = drive
    let dquiet = drive
    let fknown = 1
    let qknown = 1
    let hi = dnow
    let lo = dnow
    let hiknown = 1
    let loknown = 1
  end
  if open_decision = 0 & fired gt half
    let dfired = drive
    let fknown = 1
    if hiknown = 0
      let hi = dnow
    end
    if dnow < hi
      let hi = dnow
    end
    let hiknown = 1
  end
  if open_decision = 0 & fired le half
    let dquiet = drive
    let qknown = 1
    if loknown = 0
      let lo = dnow
    end
    if dnow > lo
      let lo = dnow
    end
    let loknown = 1
  end
  let count = count + 1
end
alter vsig dc = 0
delete all
resume
let tlast = time[length(time) - 1]
if tlast < tstop - 1e-9
  echo "offset: the transient stopped at $&tlast s"
  quit 1
end
rusage time
rusage totiter
rusage accept

if loknown = 0
  echo "offset: the trip point lies above the readout"
  quit 1
end
if hiknown = 0
  echo "offset: the trip point lies below the readout"
  quit 1
end
* Decisions that overlap by less than 0.3 mV are taken as noise around the
* trip point, and the overlap is printed as the uncertainty.
if lo - hi > 0.3e-3
  echo "offset: the decisions are not monotonic in the input"
  quit 1
end

* ---------------------------------------------------------------- second search, threshold on the pins
* The second search finds its own null, which may differ from the first by
* a code when the trip point lies near a code boundary. Its null is the code
* held over its last decision, less one unless that decision fired.
let tend = tstop - 1e-6
meas tran done2 find v(done) at=$&tend
if done2 < half
  echo "offset: the second search did not finish"
  quit 1
end
meas tran tdone2 when v(done)=$&half rise=2
let word = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let tbefore = tdone2 - 0.5e-6
meas tran code_last find word at=$&tbefore
meas tran fired_last find v(dout) at=$&tbefore
meas tran code_thr find word at=$&tend
meas tran sat2 find v(sat) at=$&tend
let null2 = code_last - 1
if fired_last > half
  let null2 = code_last
end

* ---------------------------------------------------------------- figures
* The residual is taken at the far edge of the bracket from the rest level.
let residual_mv = 1000*max(abs(lo - rest), abs(hi - rest))
let bracket_uv = 1e6*abs(hi - lo)
let rest_mv = 1000*rest
let drift_uv = 1e6*abs(drift)
let satflag = 0
if satlevel > half
  let satflag = 1
end
echo "code = $&code"
echo "sat = $&satflag"
echo "bracket_uv = $&bracket_uv"
if abs(hi - lo) > 1e-3
  echo "offset: the trip bracket is wider than 1 mV, so no residual figure"
  quit 1
end
echo "residual_mv = $&residual_mv"
echo "rest_mv = $&rest_mv"
echo "drift_uv = $&drift_uv"

* the threshold adds to the null of its own search, clipped at 63 with sat
let thr_expected = 10
if null2 + 10 > 63
  let thr_expected = 63 - null2
end
let thr_added = code_thr - null2
let null_shift = null2 - code
echo "thr_added = $&thr_added"
echo "null_shift = $&null_shift"
if thr_added ne thr_expected
  echo "offset: the threshold code was not added to the null"
  quit 1
end
if null2 + 10 > 63
  if sat2 < half
    echo "offset: the clipped threshold did not raise sat"
    quit 1
  end
end
.endc

.end
