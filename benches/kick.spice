* ---- kick.spice : comparator input kick from the real drive ----

.include spice/bias.spice
.include spice/bbamp1.spice
.include spice/bbamp2.spice
.include spice/strongarm.spice
.include spice/trimdac.spice

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd  0 {vdd}
Vdig   vdig 0 {vdd_dig}
Iref   vdd  iref 10n
Xbias  iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
XMdet  ib_det ib_det vdd vdd sg13_lv_pmos w=1u l=4u     ; stands in for the detbias sink

* ---------------------------------------------------------------- detector outputs, no carrier
* 32 R_D of the ladder on each side as a bench resistor, and the last ladder
* node's hold capacitor, junctions and wire.
Vsp    srcp 0 0.45
Vsn    srcn 0 0.45
Rdetp  srcp outp 1.6meg
Rdetn  srcn outn 1.6meg
Cdetp  outp 0 10f
Cdetn  outn 0 10f

* ---------------------------------------------------------------- chain as wired in the receiver
Xamp1  outn outp a1 vcm ib_amp1 vdd 0 bbamp1
Xamp2  a1 a2 ref vcm clk 0 ib_amp2 vdd 0 bbamp2
Xcmp   a2 ref clk dout xp xn ib_cmp vdd 0 strongarm
Xdac   xp xn code5 code4 code3 code2 code1 code0 vdd 0 trimdac
Cload  dout 0 2f                                         ; logic flop input

* Centre code 32, from the logic through its routing
Rc5    vdig code5 1k
Rc4    code4 0 1k
Rc3    code3 0 1k
Rc2    code2 0 1k
Rc1    code1 0 1k
Rc0    code0 0 1k

* ---------------------------------------------------------------- clock
* Rises 4.49 us into each 5 us slot, so the decision falls 4.5 us in.
Vclk   clkg 0 pulse(0 {vdd_dig} 4.49u 20n 20n 2.48u 5u)
Rclk   clkg clk 1k

* Breakpoints every 2 ns for 1.6 us after each clk rise (decision, tail stop
* and latch) and for 30 ns after each fall (precharge), on a bench-only
* node. The kit's PSP103 has no voltage limiting, and a 10 ns step across a
* regeneration stopped the run.
Vbkp   bkp 0 pwl(0 0
+ 4490n 0 4492n 1m 4494n 0 4496n 1m 4498n 0 4500n 1m 4502n 0 4504n 1m
+ 4506n 0 4508n 1m 4510n 0 4512n 1m 4514n 0 4516n 1m 4518n 0 4520n 1m
+ 4522n 0 4524n 1m 4526n 0 4528n 1m 4530n 0 4532n 1m 4534n 0 4536n 1m
+ 4538n 0 4540n 1m 4542n 0 4544n 1m 4546n 0 4548n 1m 4550n 0 4552n 1m
+ 4554n 0 4556n 1m 4558n 0 4560n 1m 4562n 0 4564n 1m 4566n 0 4568n 1m
+ 4570n 0 4572n 1m 4574n 0 4576n 1m 4578n 0 4580n 1m 4582n 0 4584n 1m
+ 4586n 0 4588n 1m 4590n 0 4592n 1m 4594n 0 4596n 1m 4598n 0 4600n 1m
+ 4602n 0 4604n 1m 4606n 0 4608n 1m 4610n 0 4612n 1m 4614n 0 4616n 1m
+ 4618n 0 4620n 1m 4622n 0 4624n 1m 4626n 0 4628n 1m 4630n 0 4632n 1m
+ 4634n 0 4636n 1m 4638n 0 4640n 1m 4642n 0 4644n 1m 4646n 0 4648n 1m
+ 4650n 0 4652n 1m 4654n 0 4656n 1m 4658n 0 4660n 1m 4662n 0 4664n 1m
+ 4666n 0 4668n 1m 4670n 0 4672n 1m 4674n 0 4676n 1m 4678n 0 4680n 1m
+ 4682n 0 4684n 1m 4686n 0 4688n 1m 4690n 0 4692n 1m 4694n 0 4696n 1m
+ 4698n 0 4700n 1m 4702n 0 4704n 1m 4706n 0 4708n 1m 4710n 0 4712n 1m
+ 4714n 0 4716n 1m 4718n 0 4720n 1m 4722n 0 4724n 1m 4726n 0 4728n 1m
+ 4730n 0 4732n 1m 4734n 0 4736n 1m 4738n 0 4740n 1m 4742n 0 4744n 1m
+ 4746n 0 4748n 1m 4750n 0 4752n 1m 4754n 0 4756n 1m 4758n 0 4760n 1m
+ 4762n 0 4764n 1m 4766n 0 4768n 1m 4770n 0 4772n 1m 4774n 0 4776n 1m
+ 4778n 0 4780n 1m 4782n 0 4784n 1m 4786n 0 4788n 1m 4790n 0 4792n 1m
+ 4794n 0 4796n 1m 4798n 0 4800n 1m 4802n 0 4804n 1m 4806n 0 4808n 1m
+ 4810n 0 4812n 1m 4814n 0 4816n 1m 4818n 0 4820n 1m 4822n 0 4824n 1m
+ 4826n 0 4828n 1m 4830n 0 4832n 1m 4834n 0 4836n 1m 4838n 0 4840n 1m
+ 4842n 0 4844n 1m 4846n 0 4848n 1m 4850n 0 4852n 1m 4854n 0 4856n 1m
+ 4858n 0 4860n 1m 4862n 0 4864n 1m 4866n 0 4868n 1m 4870n 0 4872n 1m
+ 4874n 0 4876n 1m 4878n 0 4880n 1m 4882n 0 4884n 1m 4886n 0 4888n 1m
+ 4890n 0 4892n 1m 4894n 0 4896n 1m 4898n 0 4900n 1m 4902n 0 4904n 1m
+ 4906n 0 4908n 1m 4910n 0 4912n 1m 4914n 0 4916n 1m 4918n 0 4920n 1m
+ 4922n 0 4924n 1m 4926n 0 4928n 1m 4930n 0 4932n 1m 4934n 0 4936n 1m
+ 4938n 0 4940n 1m 4942n 0 4944n 1m 4946n 0 4948n 1m 4950n 0 4952n 1m
+ 4954n 0 4956n 1m 4958n 0 4960n 1m 4962n 0 4964n 1m 4966n 0 4968n 1m
+ 4970n 0 4972n 1m 4974n 0 4976n 1m 4978n 0 4980n 1m 4982n 0 4984n 1m
+ 4986n 0 4988n 1m 4990n 0 4992n 1m 4994n 0 4996n 1m 4998n 0 5000n 1m
+ 5002n 0 5004n 1m 5006n 0 5008n 1m 5010n 0 5012n 1m 5014n 0 5016n 1m
+ 5018n 0 5020n 1m 5022n 0 5024n 1m 5026n 0 5028n 1m 5030n 0 5032n 1m
+ 5034n 0 5036n 1m 5038n 0 5040n 1m 5042n 0 5044n 1m 5046n 0 5048n 1m
+ 5050n 0 5052n 1m 5054n 0 5056n 1m 5058n 0 5060n 1m 5062n 0 5064n 1m
+ 5066n 0 5068n 1m 5070n 0 5072n 1m 5074n 0 5076n 1m 5078n 0 5080n 1m
+ 5082n 0 5084n 1m 5086n 0 5088n 1m 5090n 0 5092n 1m 5094n 0 5096n 1m
+ 5098n 0 5100n 1m 5102n 0 5104n 1m 5106n 0 5108n 1m 5110n 0 5112n 1m
+ 5114n 0 5116n 1m 5118n 0 5120n 1m 5122n 0 5124n 1m 5126n 0 5128n 1m
+ 5130n 0 5132n 1m 5134n 0 5136n 1m 5138n 0 5140n 1m 5142n 0 5144n 1m
+ 5146n 0 5148n 1m 5150n 0 5152n 1m 5154n 0 5156n 1m 5158n 0 5160n 1m
+ 5162n 0 5164n 1m 5166n 0 5168n 1m 5170n 0 5172n 1m 5174n 0 5176n 1m
+ 5178n 0 5180n 1m 5182n 0 5184n 1m 5186n 0 5188n 1m 5190n 0 5192n 1m
+ 5194n 0 5196n 1m 5198n 0 5200n 1m 5202n 0 5204n 1m 5206n 0 5208n 1m
+ 5210n 0 5212n 1m 5214n 0 5216n 1m 5218n 0 5220n 1m 5222n 0 5224n 1m
+ 5226n 0 5228n 1m 5230n 0 5232n 1m 5234n 0 5236n 1m 5238n 0 5240n 1m
+ 5242n 0 5244n 1m 5246n 0 5248n 1m 5250n 0 5252n 1m 5254n 0 5256n 1m
+ 5258n 0 5260n 1m 5262n 0 5264n 1m 5266n 0 5268n 1m 5270n 0 5272n 1m
+ 5274n 0 5276n 1m 5278n 0 5280n 1m 5282n 0 5284n 1m 5286n 0 5288n 1m
+ 5290n 0 5292n 1m 5294n 0 5296n 1m 5298n 0 5300n 1m 5302n 0 5304n 1m
+ 5306n 0 5308n 1m 5310n 0 5312n 1m 5314n 0 5316n 1m 5318n 0 5320n 1m
+ 5322n 0 5324n 1m 5326n 0 5328n 1m 5330n 0 5332n 1m 5334n 0 5336n 1m
+ 5338n 0 5340n 1m 5342n 0 5344n 1m 5346n 0 5348n 1m 5350n 0 5352n 1m
+ 5354n 0 5356n 1m 5358n 0 5360n 1m 5362n 0 5364n 1m 5366n 0 5368n 1m
+ 5370n 0 5372n 1m 5374n 0 5376n 1m 5378n 0 5380n 1m 5382n 0 5384n 1m
+ 5386n 0 5388n 1m 5390n 0 5392n 1m 5394n 0 5396n 1m 5398n 0 5400n 1m
+ 5402n 0 5404n 1m 5406n 0 5408n 1m 5410n 0 5412n 1m 5414n 0 5416n 1m
+ 5418n 0 5420n 1m 5422n 0 5424n 1m 5426n 0 5428n 1m 5430n 0 5432n 1m
+ 5434n 0 5436n 1m 5438n 0 5440n 1m 5442n 0 5444n 1m 5446n 0 5448n 1m
+ 5450n 0 5452n 1m 5454n 0 5456n 1m 5458n 0 5460n 1m 5462n 0 5464n 1m
+ 5466n 0 5468n 1m 5470n 0 5472n 1m 5474n 0 5476n 1m 5478n 0 5480n 1m
+ 5482n 0 5484n 1m 5486n 0 5488n 1m 5490n 0 5492n 1m 5494n 0 5496n 1m
+ 5498n 0 5500n 1m 5502n 0 5504n 1m 5506n 0 5508n 1m 5510n 0 5512n 1m
+ 5514n 0 5516n 1m 5518n 0 5520n 1m 5522n 0 5524n 1m 5526n 0 5528n 1m
+ 5530n 0 5532n 1m 5534n 0 5536n 1m 5538n 0 5540n 1m 5542n 0 5544n 1m
+ 5546n 0 5548n 1m 5550n 0 5552n 1m 5554n 0 5556n 1m 5558n 0 5560n 1m
+ 5562n 0 5564n 1m 5566n 0 5568n 1m 5570n 0 5572n 1m 5574n 0 5576n 1m
+ 5578n 0 5580n 1m 5582n 0 5584n 1m 5586n 0 5588n 1m 5590n 0 5592n 1m
+ 5594n 0 5596n 1m 5598n 0 5600n 1m 5602n 0 5604n 1m 5606n 0 5608n 1m
+ 5610n 0 5612n 1m 5614n 0 5616n 1m 5618n 0 5620n 1m 5622n 0 5624n 1m
+ 5626n 0 5628n 1m 5630n 0 5632n 1m 5634n 0 5636n 1m 5638n 0 5640n 1m
+ 5642n 0 5644n 1m 5646n 0 5648n 1m 5650n 0 5652n 1m 5654n 0 5656n 1m
+ 5658n 0 5660n 1m 5662n 0 5664n 1m 5666n 0 5668n 1m 5670n 0 5672n 1m
+ 5674n 0 5676n 1m 5678n 0 5680n 1m 5682n 0 5684n 1m 5686n 0 5688n 1m
+ 5690n 0 5692n 1m 5694n 0 5696n 1m 5698n 0 5700n 1m 5702n 0 5704n 1m
+ 5706n 0 5708n 1m 5710n 0 5712n 1m 5714n 0 5716n 1m 5718n 0 5720n 1m
+ 5722n 0 5724n 1m 5726n 0 5728n 1m 5730n 0 5732n 1m 5734n 0 5736n 1m
+ 5738n 0 5740n 1m 5742n 0 5744n 1m 5746n 0 5748n 1m 5750n 0 5752n 1m
+ 5754n 0 5756n 1m 5758n 0 5760n 1m 5762n 0 5764n 1m 5766n 0 5768n 1m
+ 5770n 0 5772n 1m 5774n 0 5776n 1m 5778n 0 5780n 1m 5782n 0 5784n 1m
+ 5786n 0 5788n 1m 5790n 0 5792n 1m 5794n 0 5796n 1m 5798n 0 5800n 1m
+ 5802n 0 5804n 1m 5806n 0 5808n 1m 5810n 0 5812n 1m 5814n 0 5816n 1m
+ 5818n 0 5820n 1m 5822n 0 5824n 1m 5826n 0 5828n 1m 5830n 0 5832n 1m
+ 5834n 0 5836n 1m 5838n 0 5840n 1m 5842n 0 5844n 1m 5846n 0 5848n 1m
+ 5850n 0 5852n 1m 5854n 0 5856n 1m 5858n 0 5860n 1m 5862n 0 5864n 1m
+ 5866n 0 5868n 1m 5870n 0 5872n 1m 5874n 0 5876n 1m 5878n 0 5880n 1m
+ 5882n 0 5884n 1m 5886n 0 5888n 1m 5890n 0 5892n 1m 5894n 0 5896n 1m
+ 5898n 0 5900n 1m 5902n 0 5904n 1m 5906n 0 5908n 1m 5910n 0 5912n 1m
+ 5914n 0 5916n 1m 5918n 0 5920n 1m 5922n 0 5924n 1m 5926n 0 5928n 1m
+ 5930n 0 5932n 1m 5934n 0 5936n 1m 5938n 0 5940n 1m 5942n 0 5944n 1m
+ 5946n 0 5948n 1m 5950n 0 5952n 1m 5954n 0 5956n 1m 5958n 0 5960n 1m
+ 5962n 0 5964n 1m 5966n 0 5968n 1m 5970n 0 5972n 1m 5974n 0 5976n 1m
+ 5978n 0 5980n 1m 5982n 0 5984n 1m 5986n 0 5988n 1m 5990n 0 5992n 1m
+ 5994n 0 5996n 1m 5998n 0 6000n 1m 6002n 0 6004n 1m 6006n 0 6008n 1m
+ 6010n 0 6012n 1m 6014n 0 6016n 1m 6018n 0 6020n 1m 6022n 0 6024n 1m
+ 6026n 0 6028n 1m 6030n 0 6032n 1m 6034n 0 6036n 1m 6038n 0 6040n 1m
+ 6042n 0 6044n 1m 6046n 0 6048n 1m 6050n 0 6052n 1m 6054n 0 6056n 1m
+ 6058n 0 6060n 1m 6062n 0 6064n 1m 6066n 0 6068n 1m 6070n 0 6072n 1m
+ 6074n 0 6076n 1m 6078n 0 6080n 1m 6082n 0 6084n 1m 6086n 0 6088n 1m
+ 6090n 0 6990n 0 6992n 1m 6994n 0 6996n 1m 6998n 0 7000n 1m 7002n 0
+ 7004n 1m 7006n 0 7008n 1m 7010n 0 7012n 1m 7014n 0 7016n 1m 7018n 0
+ 7020n 1m 9490n 0) r=4490n
Rbkp   bkp 0 1k

* The bleeds run at a few pA, so the default 1 pS gmin steps fail at ss_cold
* and the transient operating point starts vcm near 0.3 V, which then takes
* over 100 us to settle. A smaller gmin finds the operating point. The SR
* latch has no preferred state there, so it starts cleared.
.option method=gear gmin=1e-15
.nodeset v(vcm)={vdd/2} v(a1)={vdd/2} v(a2)={vdd/2} v(ref)={vdd/2}
.ic v(dout)=0
.control
set num_threads=1
save v(a2) v(ref) v(vdig) v(xcmp.set) v(xcmp.reset)

* ---------------------------------------------------------------- clocked run
* The comparator runs from the start, because its own kicks are part of the
* switched capacitors' settled state. a2 - ref settles within about 12
* slots from the operating point, and the 17th decision, in the slot whose
* clk rises at 84.49 us, is judged.
tran 10n 86.5u 0 50n
let tend = time[length(time) - 1]
if tend lt 86.4u
  echo "kick: transient stopped at" $&tend
  quit 1
end

let d = v(a2) - v(ref)
let cm = (v(a2) + v(ref))/2
let sr = v(xcmp.set) + v(xcmp.reset)
let half = vecmax(v(vdig))/2
let tdec = -1
meas tran rest_early find d at=59.48u
meas tran rest find d at=84.48u
meas tran cm_rest find cm at=84.48u
meas tran tdec when sr=half td=84.49u rise=1

* ---------------------------------------------------------------- figures
* rest_mv is a2 - ref just before the decision slot's clk rise, kick_mv the
* change of a2 - ref from there to the decision, cm_kick_mv that of their
* mean. A decision outside the fine-step window, or a rest that moved by
* 0.5 mV or more over the last five slots, prints nothing.
let drift = abs(rest - rest_early)
if tdec gt 84.49u and tdec lt 86.09u and drift lt 0.5m
  meas tran d_dec find d at=$&tdec
  meas tran cm_dec find cm at=$&tdec
  meas tran d_avg avg d from=84.49u to=$&tdec
  let rest_mv = 1000*rest
  let kick_mv = 1000*(d_dec - rest)
  let kick_avg_mv = 1000*(d_avg - rest)
  let cm_kick_mv = 1000*(cm_dec - cm_rest)
  let sys_mv = abs(rest_mv + kick_mv)
  let tdec_ns = 1e9*(tdec - 84.49u)
  echo "rest_mv = $&rest_mv"
  echo "kick_mv = $&kick_mv"
  echo "kick_avg_mv = $&kick_avg_mv"
  echo "cm_kick_mv = $&cm_kick_mv"
  echo "sys_offset_mv = $&sys_mv"
  echo "decision_ns = $&tdec_ns"
else
  echo "kick: no decision in the judged slot, or rest not settled"
end
rusage totaltime
.endc
.end
