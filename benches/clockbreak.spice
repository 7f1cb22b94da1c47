* ---- clockbreak.spice : step bounds at the 200 kHz clock edges ----

* Written by benches/clockbreak.py, do not edit.
*
* The kit's PSP103 has no voltage limiting, so one long step across a clock
* edge or a regeneration sends Newton to absurd voltages. This bench-only
* source puts a breakpoint every 2 ns for 30 ns after each clk edge, and every
* 5 ns up to 1300 ns after each rise, where a decision near the trip point
* regenerates. The clock's rise starts at 4.49 us and its fall at 6.99 us.
Vbkp    bkp 0 pwl(
+ 0 0 4490n 0 4492n 0.001 4494n 0 4496n 0.001 4498n 0 4500n 0.001 4502n 0
+ 4504n 0.001 4506n 0 4508n 0.001 4510n 0 4512n 0.001 4514n 0 4516n 0.001 4518n 0
+ 4520n 0.001 4525n 0 4530n 0.001 4535n 0 4540n 0.001 4545n 0 4550n 0.001 4555n 0
+ 4560n 0.001 4565n 0 4570n 0.001 4575n 0 4580n 0.001 4585n 0 4590n 0.001 4595n 0
+ 4600n 0.001 4605n 0 4610n 0.001 4615n 0 4620n 0.001 4625n 0 4630n 0.001 4635n 0
+ 4640n 0.001 4645n 0 4650n 0.001 4655n 0 4660n 0.001 4665n 0 4670n 0.001 4675n 0
+ 4680n 0.001 4685n 0 4690n 0.001 4695n 0 4700n 0.001 4705n 0 4710n 0.001 4715n 0
+ 4720n 0.001 4725n 0 4730n 0.001 4735n 0 4740n 0.001 4745n 0 4750n 0.001 4755n 0
+ 4760n 0.001 4765n 0 4770n 0.001 4775n 0 4780n 0.001 4785n 0 4790n 0.001 4795n 0
+ 4800n 0.001 4805n 0 4810n 0.001 4815n 0 4820n 0.001 4825n 0 4830n 0.001 4835n 0
+ 4840n 0.001 4845n 0 4850n 0.001 4855n 0 4860n 0.001 4865n 0 4870n 0.001 4875n 0
+ 4880n 0.001 4885n 0 4890n 0.001 4895n 0 4900n 0.001 4905n 0 4910n 0.001 4915n 0
+ 4920n 0.001 4925n 0 4930n 0.001 4935n 0 4940n 0.001 4945n 0 4950n 0.001 4955n 0
+ 4960n 0.001 4965n 0 4970n 0.001 4975n 0 4980n 0.001 4985n 0 4990n 0.001 4995n 0
+ 5000n 0.001 5005n 0 5010n 0.001 5015n 0 5020n 0.001 5025n 0 5030n 0.001 5035n 0
+ 5040n 0.001 5045n 0 5050n 0.001 5055n 0 5060n 0.001 5065n 0 5070n 0.001 5075n 0
+ 5080n 0.001 5085n 0 5090n 0.001 5095n 0 5100n 0.001 5105n 0 5110n 0.001 5115n 0
+ 5120n 0.001 5125n 0 5130n 0.001 5135n 0 5140n 0.001 5145n 0 5150n 0.001 5155n 0
+ 5160n 0.001 5165n 0 5170n 0.001 5175n 0 5180n 0.001 5185n 0 5190n 0.001 5195n 0
+ 5200n 0.001 5205n 0 5210n 0.001 5215n 0 5220n 0.001 5225n 0 5230n 0.001 5235n 0
+ 5240n 0.001 5245n 0 5250n 0.001 5255n 0 5260n 0.001 5265n 0 5270n 0.001 5275n 0
+ 5280n 0.001 5285n 0 5290n 0.001 5295n 0 5300n 0.001 5305n 0 5310n 0.001 5315n 0
+ 5320n 0.001 5325n 0 5330n 0.001 5335n 0 5340n 0.001 5345n 0 5350n 0.001 5355n 0
+ 5360n 0.001 5365n 0 5370n 0.001 5375n 0 5380n 0.001 5385n 0 5390n 0.001 5395n 0
+ 5400n 0.001 5405n 0 5410n 0.001 5415n 0 5420n 0.001 5425n 0 5430n 0.001 5435n 0
+ 5440n 0.001 5445n 0 5450n 0.001 5455n 0 5460n 0.001 5465n 0 5470n 0.001 5475n 0
+ 5480n 0.001 5485n 0 5490n 0.001 5495n 0 5500n 0.001 5505n 0 5510n 0.001 5515n 0
+ 5520n 0.001 5525n 0 5530n 0.001 5535n 0 5540n 0.001 5545n 0 5550n 0.001 5555n 0
+ 5560n 0.001 5565n 0 5570n 0.001 5575n 0 5580n 0.001 5585n 0 5590n 0.001 5595n 0
+ 5600n 0.001 5605n 0 5610n 0.001 5615n 0 5620n 0.001 5625n 0 5630n 0.001 5635n 0
+ 5640n 0.001 5645n 0 5650n 0.001 5655n 0 5660n 0.001 5665n 0 5670n 0.001 5675n 0
+ 5680n 0.001 5685n 0 5690n 0.001 5695n 0 5700n 0.001 5705n 0 5710n 0.001 5715n 0
+ 5720n 0.001 5725n 0 5730n 0.001 5735n 0 5740n 0.001 5745n 0 5750n 0.001 5755n 0
+ 5760n 0.001 5765n 0 5770n 0.001 5775n 0 5780n 0.001 5785n 0 5790n 0.001 6990n 0
+ 6992n 0.001 6994n 0 6996n 0.001 6998n 0 7000n 0.001 7002n 0 7004n 0.001 7006n 0
+ 7008n 0.001 7010n 0 7012n 0.001 7014n 0 7016n 0.001 7018n 0 7020n 0.001 9490n 0
+ ) r=4490n
Rbkp    bkp 0 1k
