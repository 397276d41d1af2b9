Comparator recovery from a full-scale input

* Written by bench/recovery_deck.py; edit the script and run it again.
* The DCIA settles from reset over conversions 1 to 8 with no input. In conversions 9
* (chop high) and 10 (chop low) the input alternates between full scale of one sign,
* decided at f(k-1), and 1 mV of the other sign from 100 ns before the latch edge f(k), for k = 3, 5, 7, 9
* and 11.

* supply through 0.5 ohm and 2 nH
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd_l 0.5
lsupply vdd_l vdd 2n

.include bench/cmp_fixture.spice
vdcia_rst dcia_rst_n 0 pwl(0 0 100n 0 101n {vdd})

* input staircase
vinp inp_src 0 pwl(0.000n 0.600000 16466.700n 0.600000 16467.699n 0.000000 16670.034n 0.000000 16671.033n 0.600500 16800.034n 0.600500
+ 16801.033n 1.200000 17003.368n 1.200000 17004.368n 0.599500 17133.368n 0.599500 17134.368n 0.000000 17336.701n 0.000000
+ 17337.701n 0.600500 17466.701n 0.600500 17467.701n 1.200000 17670.035n 1.200000 17671.035n 0.599500 17800.035n 0.599500
+ 17801.035n 0.000000 18003.370n 0.000000 18004.370n 0.600500 18133.370n 0.600500 18134.370n 0.600000 18466.703n 0.600000
+ 18467.703n 0.000000 18670.037n 0.000000 18671.037n 0.600500 18800.037n 0.600500 18801.037n 1.200000 19003.372n 1.200000
+ 19004.371n 0.599500 19133.372n 0.599500 19134.372n 0.000000 19336.706n 0.000000 19337.705n 0.600500 19466.706n 0.600500
+ 19467.706n 1.200000 19670.040n 1.200000 19671.039n 0.599500 19800.040n 0.599500 19801.039n 0.000000 20003.374n 0.000000
+ 20004.373n 0.600500 20133.374n 0.600500 20134.373n 0.600000)
vinn inn_src 0 pwl(0.000n 0.600000 16466.700n 0.600000 16467.699n 1.200000 16670.034n 1.200000 16671.033n 0.599500 16800.034n 0.599500
+ 16801.033n 0.000000 17003.368n 0.000000 17004.368n 0.600500 17133.368n 0.600500 17134.368n 1.200000 17336.701n 1.200000
+ 17337.701n 0.599500 17466.701n 0.599500 17467.701n 0.000000 17670.035n 0.000000 17671.035n 0.600500 17800.035n 0.600500
+ 17801.035n 1.200000 18003.370n 1.200000 18004.370n 0.599500 18133.370n 0.599500 18134.370n 0.600000 18466.703n 0.600000
+ 18467.703n 1.200000 18670.037n 1.200000 18671.037n 0.599500 18800.037n 0.599500 18801.037n 0.000000 19003.372n 0.000000
+ 19004.371n 0.600500 19133.372n 0.600500 19134.372n 1.200000 19336.706n 1.200000 19337.705n 0.599500 19466.706n 0.599500
+ 19467.706n 0.000000 19670.040n 0.000000 19671.039n 0.600500 19800.040n 0.600500 19801.039n 1.200000 20003.374n 1.200000
+ 20004.373n 0.599500 20133.374n 0.599500 20134.373n 0.600000)

* Dense breakpoints after the counted latch edges hold the step near 50 ps while the latch
* regenerates, so the rest of the run keeps the default tolerance.
vstep_cap step_cap 0 pwl(0 0 1.677253e-05 0 1.677258e-05 1 1.677263e-05 0 1.677268e-05 1 1.677273e-05 0 1.677278e-05 1 1.677283e-05 0
+ 1.677288e-05 1 1.677293e-05 0 1.677298e-05 1 1.677303e-05 0 1.677308e-05 1 1.677313e-05 0 1.677318e-05 1 1.677323e-05 0
+ 1.677328e-05 1 1.677333e-05 0 1.677338e-05 1 1.677343e-05 0 1.677348e-05 1 1.677353e-05 0 1.677358e-05 1 1.677363e-05 0
+ 1.677368e-05 1 1.677373e-05 0 1.677378e-05 1 1.677383e-05 0 1.677388e-05 1 1.677393e-05 0 1.677398e-05 1 1.677403e-05 0
+ 1.677408e-05 1 1.677413e-05 0 1.677418e-05 1 1.677423e-05 0 1.677428e-05 1 1.677433e-05 0 1.677438e-05 1 1.677443e-05 0
+ 1.677448e-05 1 1.677453e-05 0 1.677458e-05 1 1.677463e-05 0 1.677468e-05 1 1.677473e-05 0 1.677478e-05 1 1.677483e-05 0
+ 1.677488e-05 1 1.677493e-05 0 1.677498e-05 1 1.677503e-05 0 1.677508e-05 1 1.677513e-05 0 1.677518e-05 1 1.677523e-05 0
+ 1.677528e-05 1 1.677533e-05 0 1.677538e-05 1 1.677543e-05 0 1.677548e-05 1 1.677553e-05 0 1.677558e-05 1 1.677563e-05 0
+ 1.677568e-05 1 1.677573e-05 0 1.677578e-05 1 1.677583e-05 0 1.677588e-05 1 1.677593e-05 0 1.677598e-05 1 1.677603e-05 0
+ 1.677608e-05 1 1.677613e-05 0 1.677618e-05 1 1.677623e-05 0 1.677628e-05 1 1.677633e-05 0 1.677638e-05 1 1.677643e-05 0
+ 1.677648e-05 1 1.677653e-05 0 1.710587e-05 0 1.710592e-05 1 1.710597e-05 0 1.710602e-05 1 1.710607e-05 0 1.710612e-05 1
+ 1.710617e-05 0 1.710622e-05 1 1.710627e-05 0 1.710632e-05 1 1.710637e-05 0 1.710642e-05 1 1.710647e-05 0 1.710652e-05 1
+ 1.710657e-05 0 1.710662e-05 1 1.710667e-05 0 1.710672e-05 1 1.710677e-05 0 1.710682e-05 1 1.710687e-05 0 1.710692e-05 1
+ 1.710697e-05 0 1.710702e-05 1 1.710707e-05 0 1.710712e-05 1 1.710717e-05 0 1.710722e-05 1 1.710727e-05 0 1.710732e-05 1
+ 1.710737e-05 0 1.710742e-05 1 1.710747e-05 0 1.710752e-05 1 1.710757e-05 0 1.710762e-05 1 1.710767e-05 0 1.710772e-05 1
+ 1.710777e-05 0 1.710782e-05 1 1.710787e-05 0 1.710792e-05 1 1.710797e-05 0 1.710802e-05 1 1.710807e-05 0 1.710812e-05 1
+ 1.710817e-05 0 1.710822e-05 1 1.710827e-05 0 1.710832e-05 1 1.710837e-05 0 1.710842e-05 1 1.710847e-05 0 1.710852e-05 1
+ 1.710857e-05 0 1.710862e-05 1 1.710867e-05 0 1.710872e-05 1 1.710877e-05 0 1.710882e-05 1 1.710887e-05 0 1.710892e-05 1
+ 1.710897e-05 0 1.710902e-05 1 1.710907e-05 0 1.710912e-05 1 1.710917e-05 0 1.710922e-05 1 1.710927e-05 0 1.710932e-05 1
+ 1.710937e-05 0 1.710942e-05 1 1.710947e-05 0 1.710952e-05 1 1.710957e-05 0 1.710962e-05 1 1.710967e-05 0 1.710972e-05 1
+ 1.710977e-05 0 1.710982e-05 1 1.710987e-05 0 1.743920e-05 0 1.743925e-05 1 1.743930e-05 0 1.743935e-05 1 1.743940e-05 0
+ 1.743945e-05 1 1.743950e-05 0 1.743955e-05 1 1.743960e-05 0 1.743965e-05 1 1.743970e-05 0 1.743975e-05 1 1.743980e-05 0
+ 1.743985e-05 1 1.743990e-05 0 1.743995e-05 1 1.744000e-05 0 1.744005e-05 1 1.744010e-05 0 1.744015e-05 1 1.744020e-05 0
+ 1.744025e-05 1 1.744030e-05 0 1.744035e-05 1 1.744040e-05 0 1.744045e-05 1 1.744050e-05 0 1.744055e-05 1 1.744060e-05 0
+ 1.744065e-05 1 1.744070e-05 0 1.744075e-05 1 1.744080e-05 0 1.744085e-05 1 1.744090e-05 0 1.744095e-05 1 1.744100e-05 0
+ 1.744105e-05 1 1.744110e-05 0 1.744115e-05 1 1.744120e-05 0 1.744125e-05 1 1.744130e-05 0 1.744135e-05 1 1.744140e-05 0
+ 1.744145e-05 1 1.744150e-05 0 1.744155e-05 1 1.744160e-05 0 1.744165e-05 1 1.744170e-05 0 1.744175e-05 1 1.744180e-05 0
+ 1.744185e-05 1 1.744190e-05 0 1.744195e-05 1 1.744200e-05 0 1.744205e-05 1 1.744210e-05 0 1.744215e-05 1 1.744220e-05 0
+ 1.744225e-05 1 1.744230e-05 0 1.744235e-05 1 1.744240e-05 0 1.744245e-05 1 1.744250e-05 0 1.744255e-05 1 1.744260e-05 0
+ 1.744265e-05 1 1.744270e-05 0 1.744275e-05 1 1.744280e-05 0 1.744285e-05 1 1.744290e-05 0 1.744295e-05 1 1.744300e-05 0
+ 1.744305e-05 1 1.744310e-05 0 1.744315e-05 1 1.744320e-05 0 1.777254e-05 0 1.777259e-05 1 1.777264e-05 0 1.777269e-05 1
+ 1.777274e-05 0 1.777279e-05 1 1.777284e-05 0 1.777289e-05 1 1.777294e-05 0 1.777299e-05 1 1.777304e-05 0 1.777309e-05 1
+ 1.777314e-05 0 1.777319e-05 1 1.777324e-05 0 1.777329e-05 1 1.777334e-05 0 1.777339e-05 1 1.777344e-05 0 1.777349e-05 1
+ 1.777354e-05 0 1.777359e-05 1 1.777364e-05 0 1.777369e-05 1 1.777374e-05 0 1.777379e-05 1 1.777384e-05 0 1.777389e-05 1
+ 1.777394e-05 0 1.777399e-05 1 1.777404e-05 0 1.777409e-05 1 1.777414e-05 0 1.777419e-05 1 1.777424e-05 0 1.777429e-05 1
+ 1.777434e-05 0 1.777439e-05 1 1.777444e-05 0 1.777449e-05 1 1.777454e-05 0 1.777459e-05 1 1.777464e-05 0 1.777469e-05 1
+ 1.777474e-05 0 1.777479e-05 1 1.777484e-05 0 1.777489e-05 1 1.777494e-05 0 1.777499e-05 1 1.777504e-05 0 1.777509e-05 1
+ 1.777514e-05 0 1.777519e-05 1 1.777524e-05 0 1.777529e-05 1 1.777534e-05 0 1.777539e-05 1 1.777544e-05 0 1.777549e-05 1
+ 1.777554e-05 0 1.777559e-05 1 1.777564e-05 0 1.777569e-05 1 1.777574e-05 0 1.777579e-05 1 1.777584e-05 0 1.777589e-05 1
+ 1.777594e-05 0 1.777599e-05 1 1.777604e-05 0 1.777609e-05 1 1.777614e-05 0 1.777619e-05 1 1.777624e-05 0 1.777629e-05 1
+ 1.777634e-05 0 1.777639e-05 1 1.777644e-05 0 1.777649e-05 1 1.777654e-05 0 1.810587e-05 0 1.810592e-05 1 1.810597e-05 0
+ 1.810602e-05 1 1.810607e-05 0 1.810612e-05 1 1.810617e-05 0 1.810622e-05 1 1.810627e-05 0 1.810632e-05 1 1.810637e-05 0
+ 1.810642e-05 1 1.810647e-05 0 1.810652e-05 1 1.810657e-05 0 1.810662e-05 1 1.810667e-05 0 1.810672e-05 1 1.810677e-05 0
+ 1.810682e-05 1 1.810687e-05 0 1.810692e-05 1 1.810697e-05 0 1.810702e-05 1 1.810707e-05 0 1.810712e-05 1 1.810717e-05 0
+ 1.810722e-05 1 1.810727e-05 0 1.810732e-05 1 1.810737e-05 0 1.810742e-05 1 1.810747e-05 0 1.810752e-05 1 1.810757e-05 0
+ 1.810762e-05 1 1.810767e-05 0 1.810772e-05 1 1.810777e-05 0 1.810782e-05 1 1.810787e-05 0 1.810792e-05 1 1.810797e-05 0
+ 1.810802e-05 1 1.810807e-05 0 1.810812e-05 1 1.810817e-05 0 1.810822e-05 1 1.810827e-05 0 1.810832e-05 1 1.810837e-05 0
+ 1.810842e-05 1 1.810847e-05 0 1.810852e-05 1 1.810857e-05 0 1.810862e-05 1 1.810867e-05 0 1.810872e-05 1 1.810877e-05 0
+ 1.810882e-05 1 1.810887e-05 0 1.810892e-05 1 1.810897e-05 0 1.810902e-05 1 1.810907e-05 0 1.810912e-05 1 1.810917e-05 0
+ 1.810922e-05 1 1.810927e-05 0 1.810932e-05 1 1.810937e-05 0 1.810942e-05 1 1.810947e-05 0 1.810952e-05 1 1.810957e-05 0
+ 1.810962e-05 1 1.810967e-05 0 1.810972e-05 1 1.810977e-05 0 1.810982e-05 1 1.810987e-05 0 1.877254e-05 0 1.877259e-05 1
+ 1.877264e-05 0 1.877269e-05 1 1.877274e-05 0 1.877279e-05 1 1.877284e-05 0 1.877289e-05 1 1.877294e-05 0 1.877299e-05 1
+ 1.877304e-05 0 1.877309e-05 1 1.877314e-05 0 1.877319e-05 1 1.877324e-05 0 1.877329e-05 1 1.877334e-05 0 1.877339e-05 1
+ 1.877344e-05 0 1.877349e-05 1 1.877354e-05 0 1.877359e-05 1 1.877364e-05 0 1.877369e-05 1 1.877374e-05 0 1.877379e-05 1
+ 1.877384e-05 0 1.877389e-05 1 1.877394e-05 0 1.877399e-05 1 1.877404e-05 0 1.877409e-05 1 1.877414e-05 0 1.877419e-05 1
+ 1.877424e-05 0 1.877429e-05 1 1.877434e-05 0 1.877439e-05 1 1.877444e-05 0 1.877449e-05 1 1.877454e-05 0 1.877459e-05 1
+ 1.877464e-05 0 1.877469e-05 1 1.877474e-05 0 1.877479e-05 1 1.877484e-05 0 1.877489e-05 1 1.877494e-05 0 1.877499e-05 1
+ 1.877504e-05 0 1.877509e-05 1 1.877514e-05 0 1.877519e-05 1 1.877524e-05 0 1.877529e-05 1 1.877534e-05 0 1.877539e-05 1
+ 1.877544e-05 0 1.877549e-05 1 1.877554e-05 0 1.877559e-05 1 1.877564e-05 0 1.877569e-05 1 1.877574e-05 0 1.877579e-05 1
+ 1.877584e-05 0 1.877589e-05 1 1.877594e-05 0 1.877599e-05 1 1.877604e-05 0 1.877609e-05 1 1.877614e-05 0 1.877619e-05 1
+ 1.877624e-05 0 1.877629e-05 1 1.877634e-05 0 1.877639e-05 1 1.877644e-05 0 1.877649e-05 1 1.877654e-05 0 1.910587e-05 0
+ 1.910592e-05 1 1.910597e-05 0 1.910602e-05 1 1.910607e-05 0 1.910612e-05 1 1.910617e-05 0 1.910622e-05 1 1.910627e-05 0
+ 1.910632e-05 1 1.910637e-05 0 1.910642e-05 1 1.910647e-05 0 1.910652e-05 1 1.910657e-05 0 1.910662e-05 1 1.910667e-05 0
+ 1.910672e-05 1 1.910677e-05 0 1.910682e-05 1 1.910687e-05 0 1.910692e-05 1 1.910697e-05 0 1.910702e-05 1 1.910707e-05 0
+ 1.910712e-05 1 1.910717e-05 0 1.910722e-05 1 1.910727e-05 0 1.910732e-05 1 1.910737e-05 0 1.910742e-05 1 1.910747e-05 0
+ 1.910752e-05 1 1.910757e-05 0 1.910762e-05 1 1.910767e-05 0 1.910772e-05 1 1.910777e-05 0 1.910782e-05 1 1.910787e-05 0
+ 1.910792e-05 1 1.910797e-05 0 1.910802e-05 1 1.910807e-05 0 1.910812e-05 1 1.910817e-05 0 1.910822e-05 1 1.910827e-05 0
+ 1.910832e-05 1 1.910837e-05 0 1.910842e-05 1 1.910847e-05 0 1.910852e-05 1 1.910857e-05 0 1.910862e-05 1 1.910867e-05 0
+ 1.910872e-05 1 1.910877e-05 0 1.910882e-05 1 1.910887e-05 0 1.910892e-05 1 1.910897e-05 0 1.910902e-05 1 1.910907e-05 0
+ 1.910912e-05 1 1.910917e-05 0 1.910922e-05 1 1.910927e-05 0 1.910932e-05 1 1.910937e-05 0 1.910942e-05 1 1.910947e-05 0
+ 1.910952e-05 1 1.910957e-05 0 1.910962e-05 1 1.910967e-05 0 1.910972e-05 1 1.910977e-05 0 1.910982e-05 1 1.910987e-05 0
+ 1.943921e-05 0 1.943926e-05 1 1.943931e-05 0 1.943936e-05 1 1.943941e-05 0 1.943946e-05 1 1.943951e-05 0 1.943956e-05 1
+ 1.943961e-05 0 1.943966e-05 1 1.943971e-05 0 1.943976e-05 1 1.943981e-05 0 1.943986e-05 1 1.943991e-05 0 1.943996e-05 1
+ 1.944001e-05 0 1.944006e-05 1 1.944011e-05 0 1.944016e-05 1 1.944021e-05 0 1.944026e-05 1 1.944031e-05 0 1.944036e-05 1
+ 1.944041e-05 0 1.944046e-05 1 1.944051e-05 0 1.944056e-05 1 1.944061e-05 0 1.944066e-05 1 1.944071e-05 0 1.944076e-05 1
+ 1.944081e-05 0 1.944086e-05 1 1.944091e-05 0 1.944096e-05 1 1.944101e-05 0 1.944106e-05 1 1.944111e-05 0 1.944116e-05 1
+ 1.944121e-05 0 1.944126e-05 1 1.944131e-05 0 1.944136e-05 1 1.944141e-05 0 1.944146e-05 1 1.944151e-05 0 1.944156e-05 1
+ 1.944161e-05 0 1.944166e-05 1 1.944171e-05 0 1.944176e-05 1 1.944181e-05 0 1.944186e-05 1 1.944191e-05 0 1.944196e-05 1
+ 1.944201e-05 0 1.944206e-05 1 1.944211e-05 0 1.944216e-05 1 1.944221e-05 0 1.944226e-05 1 1.944231e-05 0 1.944236e-05 1
+ 1.944241e-05 0 1.944246e-05 1 1.944251e-05 0 1.944256e-05 1 1.944261e-05 0 1.944266e-05 1 1.944271e-05 0 1.944276e-05 1
+ 1.944281e-05 0 1.944286e-05 1 1.944291e-05 0 1.944296e-05 1 1.944301e-05 0 1.944306e-05 1 1.944311e-05 0 1.944316e-05 1
+ 1.944321e-05 0 1.977254e-05 0 1.977259e-05 1 1.977264e-05 0 1.977269e-05 1 1.977274e-05 0 1.977279e-05 1 1.977284e-05 0
+ 1.977289e-05 1 1.977294e-05 0 1.977299e-05 1 1.977304e-05 0 1.977309e-05 1 1.977314e-05 0 1.977319e-05 1 1.977324e-05 0
+ 1.977329e-05 1 1.977334e-05 0 1.977339e-05 1 1.977344e-05 0 1.977349e-05 1 1.977354e-05 0 1.977359e-05 1 1.977364e-05 0
+ 1.977369e-05 1 1.977374e-05 0 1.977379e-05 1 1.977384e-05 0 1.977389e-05 1 1.977394e-05 0 1.977399e-05 1 1.977404e-05 0
+ 1.977409e-05 1 1.977414e-05 0 1.977419e-05 1 1.977424e-05 0 1.977429e-05 1 1.977434e-05 0 1.977439e-05 1 1.977444e-05 0
+ 1.977449e-05 1 1.977454e-05 0 1.977459e-05 1 1.977464e-05 0 1.977469e-05 1 1.977474e-05 0 1.977479e-05 1 1.977484e-05 0
+ 1.977489e-05 1 1.977494e-05 0 1.977499e-05 1 1.977504e-05 0 1.977509e-05 1 1.977514e-05 0 1.977519e-05 1 1.977524e-05 0
+ 1.977529e-05 1 1.977534e-05 0 1.977539e-05 1 1.977544e-05 0 1.977549e-05 1 1.977554e-05 0 1.977559e-05 1 1.977564e-05 0
+ 1.977569e-05 1 1.977574e-05 0 1.977579e-05 1 1.977584e-05 0 1.977589e-05 1 1.977594e-05 0 1.977599e-05 1 1.977604e-05 0
+ 1.977609e-05 1 1.977614e-05 0 1.977619e-05 1 1.977624e-05 0 1.977629e-05 1 1.977634e-05 0 1.977639e-05 1 1.977644e-05 0
+ 1.977649e-05 1 1.977654e-05 0 2.010587e-05 0 2.010592e-05 1 2.010597e-05 0 2.010602e-05 1 2.010607e-05 0 2.010612e-05 1
+ 2.010617e-05 0 2.010622e-05 1 2.010627e-05 0 2.010632e-05 1 2.010637e-05 0 2.010642e-05 1 2.010647e-05 0 2.010652e-05 1
+ 2.010657e-05 0 2.010662e-05 1 2.010667e-05 0 2.010672e-05 1 2.010677e-05 0 2.010682e-05 1 2.010687e-05 0 2.010692e-05 1
+ 2.010697e-05 0 2.010702e-05 1 2.010707e-05 0 2.010712e-05 1 2.010717e-05 0 2.010722e-05 1 2.010727e-05 0 2.010732e-05 1
+ 2.010737e-05 0 2.010742e-05 1 2.010747e-05 0 2.010752e-05 1 2.010757e-05 0 2.010762e-05 1 2.010767e-05 0 2.010772e-05 1
+ 2.010777e-05 0 2.010782e-05 1 2.010787e-05 0 2.010792e-05 1 2.010797e-05 0 2.010802e-05 1 2.010807e-05 0 2.010812e-05 1
+ 2.010817e-05 0 2.010822e-05 1 2.010827e-05 0 2.010832e-05 1 2.010837e-05 0 2.010842e-05 1 2.010847e-05 0 2.010852e-05 1
+ 2.010857e-05 0 2.010862e-05 1 2.010867e-05 0 2.010872e-05 1 2.010877e-05 0 2.010882e-05 1 2.010887e-05 0 2.010892e-05 1
+ 2.010897e-05 0 2.010902e-05 1 2.010907e-05 0 2.010912e-05 1 2.010917e-05 0 2.010922e-05 1 2.010927e-05 0 2.010932e-05 1
+ 2.010937e-05 0 2.010942e-05 1 2.010947e-05 0 2.010952e-05 1 2.010957e-05 0 2.010962e-05 1 2.010967e-05 0 2.010972e-05 1
+ 2.010977e-05 0 2.010982e-05 1 2.010987e-05 0)
rstep_cap step_cap 0 1k

.option klu
.control
save dec vdd_ext
tran 5n 20163.373n

* decisions 30 ns after each latch edge
meas tran dec0 find v(dec) at=16800.034n
meas tran dec1 find v(dec) at=17133.368n
meas tran dec2 find v(dec) at=17466.701n
meas tran dec3 find v(dec) at=17800.035n
meas tran dec4 find v(dec) at=18133.370n
meas tran dec5 find v(dec) at=18800.037n
meas tran dec6 find v(dec) at=19133.372n
meas tran dec7 find v(dec) at=19466.706n
meas tran dec8 find v(dec) at=19800.040n
meas tran dec9 find v(dec) at=20133.374n

* count the wrong ones (expected 1 0 1 0 1 in each conversion)
meas tran supply_v find v(vdd_ext) at=10n
let vdd = supply_v
let wrong = 0
let wrong = wrong + (dec0 lt vdd / 2)
let wrong = wrong + (dec1 gt vdd / 2)
let wrong = wrong + (dec2 lt vdd / 2)
let wrong = wrong + (dec3 gt vdd / 2)
let wrong = wrong + (dec4 lt vdd / 2)
let wrong = wrong + (dec5 lt vdd / 2)
let wrong = wrong + (dec6 gt vdd / 2)
let wrong = wrong + (dec7 lt vdd / 2)
let wrong = wrong + (dec8 gt vdd / 2)
let wrong = wrong + (dec9 lt vdd / 2)
echo "wrong_decisions = $&wrong"

* Print the analysis CPU time; rusage with a resource name writes to stderr, which the log leaves out.
rusage
.endc
.end
