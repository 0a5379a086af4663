* Start-up noise of the top bench, written by scripts/start_noise.py (seed 2); do not edit
* 2000 values of 9e-07 A rms, one each 20 ps from t_noise for 40 ns, joined by straight lines
vnoise noise_win 0 pwl(
+ 0p 0.0000e+00 20p 1.7015e-07 40p -4.7047e-07 60p -3.7176e-07 80p -2.1973e-06 100p 1.6197e-06
+ 120p 1.0297e-06 140p -2.9288e-07 160p 6.9643e-07 180p 2.5309e-07 200p -4.9844e-07 220p 8.7981e-07
+ 240p -2.7950e-07 260p -2.9594e-07 280p -7.1293e-07 300p 4.0946e-07 320p -8.9278e-08 340p 4.9076e-07
+ 360p -5.4647e-07 380p 1.1415e-07 400p -8.0305e-07 420p 7.5732e-07 440p 1.6923e-07 460p 2.9751e-07
+ 480p 3.6945e-07 500p -9.0968e-07 520p 7.0486e-07 540p 1.8510e-06 560p -1.4746e-06 580p -1.5565e-06
+ 600p -1.3543e-06 620p 7.5731e-07 640p 1.1584e-07 660p 9.7051e-07 680p 6.5019e-07 700p 1.8951e-07
+ 720p 2.5563e-07 740p -1.5278e-07 760p 7.8161e-07 780p -1.0167e-06 800p -3.7967e-07 820p 2.1864e-07
+ 840p 1.6213e-06 860p -6.8802e-07 880p -9.7115e-07 900p -5.0696e-07 920p 8.7234e-07 940p -2.1150e-07
+ 960p 1.1919e-06 980p -1.6853e-06 1000p 1.0157e-06 1020p 9.3138e-07 1040p -1.2768e-06 1060p 1.3822e-07
+ 1080p 1.0942e-06 1100p 7.9127e-08 1120p 8.9973e-07 1140p 2.1374e-06 1160p 2.4654e-07 1180p -2.5234e-07
+ 1200p -6.9395e-07 1220p 5.8326e-07 1240p -1.7706e-07 1260p -1.6087e-07 1280p -9.4734e-08 1300p 5.8488e-07
+ 1320p -9.5971e-07 1340p -1.3769e-06 1360p -2.1905e-06 1380p 1.0788e-06 1400p 6.6414e-08 1420p 1.3591e-06
+ 1440p -8.0607e-09 1460p -6.6794e-07 1480p 4.3014e-07 1500p -6.8930e-08 1520p -1.1288e-06 1540p -7.9656e-07
+ 1560p 1.5901e-06 1580p 3.1892e-07 1600p 3.7475e-07 1620p -2.4890e-07 1640p -6.2075e-07 1660p 8.0249e-07
+ 1680p -9.4164e-08 1700p -6.8320e-07 1720p -1.2072e-07 1740p -8.1505e-07 1760p 1.7104e-07 1780p 1.0163e-06
+ 1800p -7.5248e-07 1820p 1.2857e-06 1840p -6.0086e-07 1860p 1.3807e-07 1880p -7.5275e-07 1900p -2.0001e-07
+ 1920p 4.2664e-08 1940p -3.9122e-07 1960p -6.3260e-07 1980p -6.1010e-07 2000p -7.3904e-07 2020p -1.4131e-06
+ 2040p -2.3667e-07 2060p 3.6104e-07 2080p 8.1756e-07 2100p 5.8239e-07 2120p 2.2116e-06 2140p 2.8681e-07
+ 2160p -4.1070e-07 2180p 1.6845e-06 2200p -9.4250e-07 2220p 8.7163e-07 2240p -8.5963e-07 2260p 3.1870e-07
+ 2280p -1.7716e-06 2300p 8.0935e-07 2320p -1.4242e-07 2340p -8.7091e-07 2360p 1.5106e-06 2380p 6.8882e-07
+ 2400p 4.1227e-08 2420p -6.7090e-07 2440p -3.9026e-08 2460p -1.4754e-07 2480p 6.5230e-07 2500p 7.1827e-07
+ 2520p -6.0098e-07 2540p -4.9443e-07 2560p -4.7886e-07 2580p -1.2144e-06 2600p -5.3242e-07 2620p -8.3167e-08
+ 2640p 6.2186e-07 2660p 1.1883e-06 2680p -7.2751e-07 2700p 4.9588e-07 2720p -4.0001e-07 2740p 1.8677e-06
+ 2760p -4.3851e-08 2780p 4.5191e-07 2800p -8.4255e-07 2820p -7.2962e-07 2840p 1.8153e-07 2860p -3.4565e-07
+ 2880p 3.1796e-07 2900p -1.4056e-06 2920p 5.9580e-07 2940p -8.0953e-07 2960p 1.5502e-06 2980p -2.5962e-07
+ 3000p 9.8754e-07 3020p -1.2555e-06 3040p 3.8605e-07 3060p -7.9923e-07 3080p -4.3820e-07 3100p 2.2137e-08
+ 3120p -2.8537e-07 3140p 2.3783e-07 3160p 6.7289e-07 3180p 5.8750e-07 3200p -7.8733e-08 3220p -1.2271e-06
+ 3240p -7.2418e-07 3260p -1.7618e-07 3280p -1.9096e-06 3300p 6.7687e-07 3320p -2.1567e-07 3340p -2.2619e-07
+ 3360p 8.5354e-07 3380p 6.0112e-07 3400p 1.9890e-07 3420p -9.0120e-07 3440p 2.7938e-07 3460p 3.1156e-07
+ 3480p -7.9630e-07 3500p 9.3898e-07 3520p 4.5710e-07 3540p -1.7727e-06 3560p 1.0975e-07 3580p -1.1382e-06
+ 3600p 1.0227e-06 3620p 7.2633e-07 3640p -9.9323e-07 3660p -7.9639e-07 3680p 9.1668e-08 3700p -2.1493e-07
+ 3720p 1.3727e-06 3740p 6.6688e-07 3760p -2.5418e-07 3780p 5.1966e-07 3800p -1.8291e-06 3820p 2.7888e-07
+ 3840p 7.7977e-07 3860p -1.6106e-07 3880p -6.3919e-07 3900p 5.0925e-07 3920p 1.7628e-06 3940p 1.8438e-07
+ 3960p -1.0086e-06 3980p 1.3012e-06 4000p -1.6907e-06 4020p 4.5288e-07 4040p -5.2376e-07 4060p 8.3754e-07
+ 4080p -7.6453e-07 4100p 1.1915e-06 4120p 2.7025e-07 4140p -1.5542e-06 4160p -1.7764e-06 4180p -2.8449e-07
+ 4200p 1.1648e-06 4220p 1.1433e-07 4240p 6.0409e-08 4260p -2.1231e-07 4280p 6.6411e-07 4300p 3.3959e-07
+ 4320p 2.5231e-07 4340p -8.8625e-07 4360p 1.0691e-06 4380p 1.2268e-06 4400p -1.1712e-06 4420p 2.0713e-06
+ 4440p 6.5026e-07 4460p -4.3921e-07 4480p -1.7139e-06 4500p 5.9116e-07 4520p 5.0176e-07 4540p -5.3607e-07
+ 4560p -1.6115e-06 4580p 1.0120e-06 4600p -5.2949e-07 4620p -4.2457e-07 4640p 2.5611e-06 4660p 1.9152e-06
+ 4680p 8.5836e-07 4700p -4.0988e-07 4720p 5.8452e-07 4740p -2.0533e-06 4760p 9.5879e-08 4780p -6.8384e-07
+ 4800p -1.1570e-06 4820p -1.4245e-06 4840p 4.7263e-07 4860p 8.0370e-08 4880p 1.4375e-07 4900p 7.5814e-07
+ 4920p -7.6148e-07 4940p -1.1120e-06 4960p -1.5987e-06 4980p -3.0168e-07 5000p 6.8414e-07 5020p -1.3448e-07
+ 5040p 5.7702e-07 5060p -1.0629e-06 5080p -4.2221e-07 5100p -6.8934e-07 5120p -1.1235e-06 5140p 1.6735e-06
+ 5160p 7.6693e-07 5180p -6.8562e-07 5200p -6.8942e-07 5220p -5.1477e-08 5240p -1.2978e-06 5260p 3.9224e-07
+ 5280p -1.1648e-06 5300p -3.3339e-07 5320p -9.2234e-07 5340p -4.3186e-07 5360p -1.1980e-06 5380p -1.4155e-06
+ 5400p -8.6953e-07 5420p -6.1201e-07 5440p -2.6540e-07 5460p 6.2085e-08 5480p 1.3742e-06 5500p 7.3103e-07
+ 5520p -2.2761e-07 5540p 6.5333e-07 5560p -6.2001e-07 5580p 1.3036e-06 5600p 4.9453e-07 5620p -1.2203e-06
+ 5640p 6.7985e-07 5660p 7.3448e-07 5680p -2.4170e-06 5700p -6.7329e-07 5720p -4.2644e-07 5740p -1.7357e-06
+ 5760p -9.6046e-07 5780p -8.5352e-07 5800p 4.5639e-07 5820p 2.7042e-07 5840p 2.3636e-06 5860p -3.5483e-07
+ 5880p 1.0379e-06 5900p 7.0962e-08 5920p 2.4383e-07 5940p -1.0437e-06 5960p -1.7198e-06 5980p -6.9043e-07
+ 6000p 6.8595e-07 6020p 1.4245e-06 6040p 5.4359e-07 6060p 4.4845e-07 6080p -7.5489e-07 6100p 1.3809e-06
+ 6120p 1.2094e-06 6140p -4.7775e-07 6160p -4.1734e-08 6180p -8.9645e-07 6200p 1.3205e-06 6220p 3.6572e-07
+ 6240p -8.5558e-08 6260p 3.6621e-07 6280p 3.9656e-07 6300p -3.7035e-07 6320p -1.1174e-06 6340p -1.1554e-06
+ 6360p -1.5645e-06 6380p 4.1513e-07 6400p 1.9967e-06 6420p -1.5292e-06 6440p 1.2446e-07 6460p 3.6989e-07
+ 6480p -8.8616e-07 6500p 1.8398e-07 6520p -9.8724e-07 6540p 1.0804e-06 6560p -5.3482e-07 6580p 9.0504e-08
+ 6600p 6.1582e-07 6620p -3.8684e-07 6640p -1.6121e-06 6660p -4.7813e-07 6680p 6.8670e-07 6700p -7.6079e-08
+ 6720p 2.0681e-07 6740p -9.7236e-07 6760p 1.2890e-07 6780p 6.5535e-07 6800p 3.2803e-08 6820p 1.7172e-06
+ 6840p -1.8701e-07 6860p -9.3722e-07 6880p -1.4559e-06 6900p 1.0368e-06 6920p -5.3116e-08 6940p 9.1046e-07
+ 6960p 4.1190e-07 6980p 1.4626e-06 7000p 1.1395e-06 7020p -3.3980e-07 7040p 2.4650e-07 7060p 9.7683e-07
+ 7080p -1.1125e-06 7100p 1.3058e-06 7120p 1.0908e-06 7140p 8.8463e-07 7160p -1.8084e-07 7180p 2.7193e-07
+ 7200p -1.0055e-06 7220p 5.2159e-08 7240p -5.2864e-07 7260p 7.7908e-08 7280p -4.4516e-07 7300p 2.5542e-07
+ 7320p 1.0614e-06 7340p -1.1786e-06 7360p 8.3285e-07 7380p -1.7926e-06 7400p -1.9449e-06 7420p -1.0743e-07
+ 7440p 6.0564e-09 7460p 3.9852e-07 7480p -1.4826e-06 7500p -5.3945e-08 7520p 1.1387e-07 7540p 1.1297e-06
+ 7560p -9.3456e-08 7580p 4.7609e-07 7600p -8.7968e-07 7620p -1.6880e-07 7640p -4.0098e-07 7660p 6.3297e-07
+ 7680p -8.8994e-07 7700p -7.5089e-07 7720p 5.1839e-07 7740p 1.6105e-06 7760p 3.4443e-07 7780p 2.7320e-07
+ 7800p -3.1153e-07 7820p 9.7958e-07 7840p 4.8593e-07 7860p 1.5599e-06 7880p 2.9764e-07 7900p -8.5381e-07
+ 7920p -5.1295e-07 7940p -8.8866e-07 7960p -1.1257e-06 7980p 1.1373e-06 8000p 7.2660e-07 8020p -1.1148e-06
+ 8040p 1.6032e-06 8060p 2.2010e-07 8080p -8.6120e-07 8100p 3.4760e-07 8120p -6.2275e-08 8140p -6.9539e-07
+ 8160p -1.7486e-06 8180p 3.3048e-08 8200p 2.6280e-07 8220p -2.3212e-06 8240p 4.9942e-07 8260p 5.5587e-07
+ 8280p -4.2282e-07 8300p 1.0091e-07 8320p -2.5259e-07 8340p -7.5339e-07 8360p -3.2405e-07 8380p 1.2164e-06
+ 8400p -1.3056e-06 8420p 2.1347e-07 8440p 1.6571e-07 8460p -6.3687e-07 8480p -3.9631e-07 8500p -1.2604e-06
+ 8520p -7.6677e-07 8540p 1.3457e-08 8560p 2.9404e-07 8580p -8.0854e-07 8600p 2.7507e-06 8620p -5.1331e-07
+ 8640p 1.1460e-07 8660p -2.0752e-07 8680p -3.5980e-07 8700p 1.1710e-06 8720p -4.3093e-07 8740p 1.2009e-06
+ 8760p 1.0276e-06 8780p -9.4110e-07 8800p 9.3194e-07 8820p -5.8534e-07 8840p 2.4628e-06 8860p -3.4725e-07
+ 8880p -8.4683e-07 8900p -1.7200e-06 8920p -1.1637e-06 8940p -5.2258e-07 8960p -8.9823e-07 8980p -1.1058e-06
+ 9000p -6.2581e-07 9020p -1.8589e-07 9040p 1.3044e-06 9060p -1.5330e-06 9080p -4.9648e-07 9100p -8.5850e-07
+ 9120p -1.3636e-06 9140p -1.1395e-06 9160p -8.1516e-07 9180p 6.4534e-07 9200p -1.7451e-07 9220p -4.8419e-07
+ 9240p 5.5016e-07 9260p 2.5269e-07 9280p -2.0100e-07 9300p 3.4586e-07 9320p -7.4552e-07 9340p 5.6464e-07
+ 9360p 4.2023e-07 9380p -3.7107e-07 9400p -1.0975e-06 9420p 1.3681e-06 9440p 8.4781e-08 9460p 2.7461e-06
+ 9480p -5.8807e-07 9500p 7.6756e-07 9520p -3.9080e-07 9540p 2.2830e-07 9560p 7.5005e-07 9580p -7.1938e-07
+ 9600p -9.0081e-08 9620p 1.4485e-07 9640p 1.0213e-07 9660p 5.3681e-07 9680p 9.2301e-07 9700p 7.5027e-07
+ 9720p 2.3671e-07 9740p -3.1264e-07 9760p -1.0167e-06 9780p -6.6195e-07 9800p -4.7569e-07 9820p 6.1444e-07
+ 9840p -3.2725e-07 9860p -1.1181e-06 9880p 5.6371e-07 9900p -7.2293e-07 9920p -6.8925e-07 9940p -2.0364e-07
+ 9960p 4.2586e-07 9980p -2.1719e-06 10000p -1.0093e-06 10020p 1.5803e-07 10040p -3.2774e-07 10060p -7.7809e-07
+ 10080p -4.8731e-07 10100p 1.2467e-06 10120p -4.1016e-07 10140p 6.4140e-07 10160p 7.1268e-07 10180p -4.0520e-07
+ 10200p 3.9910e-07 10220p -4.0521e-07 10240p -5.4938e-07 10260p -1.0134e-06 10280p 7.8746e-07 10300p -3.5834e-07
+ 10320p -4.9693e-07 10340p -1.0147e-06 10360p 1.6280e-06 10380p 6.6763e-07 10400p -1.1952e-07 10420p -6.2526e-07
+ 10440p -1.3768e-06 10460p 2.6263e-07 10480p 2.5958e-07 10500p -1.2676e-06 10520p 1.0454e-06 10540p 6.9836e-07
+ 10560p -8.6587e-07 10580p -5.0013e-07 10600p -3.8459e-07 10620p 1.4461e-07 10640p -1.3101e-07 10660p -1.4750e-06
+ 10680p 1.3267e-06 10700p 2.8468e-07 10720p 1.1347e-06 10740p 1.1293e-06 10760p -1.8711e-07 10780p 3.0777e-07
+ 10800p 6.6300e-07 10820p 6.9265e-07 10840p -1.4753e-07 10860p -5.5637e-07 10880p 3.1758e-08 10900p -7.2139e-07
+ 10920p -5.0034e-07 10940p -1.8272e-06 10960p 7.5278e-08 10980p -9.2420e-07 11000p -5.0026e-07 11020p -4.7430e-08
+ 11040p 2.8245e-07 11060p 1.7003e-06 11080p 1.8396e-07 11100p -1.2719e-06 11120p 1.1767e-07 11140p -5.3615e-07
+ 11160p 3.5945e-07 11180p -6.1697e-07 11200p -6.3757e-07 11220p -4.6014e-07 11240p -5.6481e-07 11260p -1.6423e-06
+ 11280p -6.0144e-07 11300p -1.2610e-08 11320p 1.0804e-06 11340p -2.6386e-07 11360p -3.3457e-07 11380p 5.2185e-07
+ 11400p 4.8546e-07 11420p 1.4396e-06 11440p 5.2660e-07 11460p -1.7505e-08 11480p 1.2045e-06 11500p 1.3765e-06
+ 11520p -4.2784e-07 11540p 1.4233e-07 11560p -1.5126e-06 11580p -3.2771e-07 11600p -7.9538e-07 11620p -1.9267e-07
+ 11640p -4.3347e-07 11660p -1.4944e-07 11680p -9.2731e-08 11700p 4.4412e-07 11720p 2.0784e-07 11740p -5.0562e-07
+ 11760p -1.1602e-06 11780p 1.1114e-06 11800p 1.2756e-06 11820p -4.0900e-07 11840p 5.0527e-07 11860p -1.3735e-06
+ 11880p -1.4060e-06 11900p -2.4290e-07 11920p 1.3245e-06 11940p -9.4190e-07 11960p -7.5071e-07 11980p 1.4468e-06
+ 12000p -1.7041e-06 12020p 5.8160e-07 12040p 4.3903e-07 12060p -1.8564e-07 12080p 1.6976e-07 12100p 2.3596e-06
+ 12120p -1.0142e-06 12140p -2.8255e-07 12160p -2.1431e-07 12180p -6.2071e-07 12200p -1.2077e-06 12220p 1.4340e-06
+ 12240p 1.9809e-07 12260p -1.5822e-06 12280p -6.3252e-07 12300p 3.6486e-07 12320p 3.6308e-07 12340p -1.2963e-06
+ 12360p -8.2284e-08 12380p 2.3479e-07 12400p 3.5331e-07 12420p 3.5514e-07 12440p -1.6407e-06 12460p 1.6623e-06
+ 12480p 1.9002e-07 12500p 1.6254e-06 12520p 2.5768e-06 12540p -1.4450e-07 12560p -1.1104e-06 12580p 7.7772e-07
+ 12600p -1.6275e-07 12620p -4.0627e-07 12640p -9.2996e-07 12660p 1.5190e-06 12680p -3.9841e-07 12700p -1.2596e-06
+ 12720p -4.0281e-07 12740p -1.0415e-06 12760p 1.4211e-07 12780p -3.7743e-07 12800p -9.5168e-07 12820p 5.4159e-07
+ 12840p -5.7909e-07 12860p 6.5139e-07 12880p 1.1349e-06 12900p -3.2576e-07 12920p -5.8186e-07 12940p 1.7937e-07
+ 12960p 8.0230e-07 12980p -2.5138e-09 13000p 1.2596e-07 13020p -2.4202e-08 13040p 2.8009e-07 13060p 5.6587e-07
+ 13080p -6.3546e-07 13100p -4.3428e-07 13120p 3.9230e-08 13140p -5.9916e-07 13160p 1.2251e-07 13180p 4.8253e-07
+ 13200p -1.9550e-08 13220p -5.4319e-07 13240p -6.9948e-07 13260p 1.5761e-06 13280p 7.9066e-07 13300p -1.0079e-06
+ 13320p -7.5692e-07 13340p 1.6865e-06 13360p 1.3602e-06 13380p 1.1536e-07 13400p 1.0421e-06 13420p -1.3383e-06
+ 13440p 1.1808e-09 13460p 6.6673e-07 13480p -1.6740e-06 13500p -7.0469e-07 13520p 7.0457e-07 13540p 1.0185e-06
+ 13560p -5.3398e-07 13580p 2.6083e-07 13600p 1.4406e-06 13620p -3.4374e-07 13640p -1.2000e-06 13660p -5.5267e-08
+ 13680p -3.5384e-07 13700p 1.1709e-06 13720p 1.4410e-07 13740p -7.2189e-07 13760p 2.1605e-06 13780p -4.5011e-07
+ 13800p 4.2520e-07 13820p 6.0861e-07 13840p 7.0589e-07 13860p 1.5562e-07 13880p 5.2801e-07 13900p -6.1112e-08
+ 13920p -1.2773e-06 13940p -1.9783e-07 13960p -1.7857e-07 13980p -1.5995e-07 14000p 1.2248e-07 14020p -5.6223e-07
+ 14040p 1.1909e-06 14060p 1.4100e-06 14080p -1.9803e-06 14100p 8.3934e-09 14120p -6.3954e-07 14140p -2.3456e-06
+ 14160p 3.6912e-07 14180p -5.5692e-07 14200p -3.3816e-07 14220p -5.8642e-07 14240p 9.7830e-07 14260p 1.1154e-06
+ 14280p 2.4912e-07 14300p 6.2380e-07 14320p -1.0119e-07 14340p 1.2614e-07 14360p -6.6759e-07 14380p 3.1089e-08
+ 14400p -6.4230e-07 14420p 3.3572e-07 14440p 7.4460e-07 14460p 2.7994e-07 14480p 1.0657e-06 14500p 2.4212e-06
+ 14520p -1.8959e-06 14540p 1.2316e-08 14560p -5.1181e-07 14580p -4.1103e-07 14600p -1.2224e-06 14620p 4.7282e-08
+ 14640p -2.3245e-07 14660p -5.6949e-07 14680p -2.2889e-07 14700p -5.3347e-07 14720p -2.1086e-06 14740p 9.6967e-07
+ 14760p -2.7313e-07 14780p -8.5467e-07 14800p 2.7577e-07 14820p -5.9619e-07 14840p -1.9566e-06 14860p 7.9821e-07
+ 14880p -1.5090e-06 14900p -1.9657e-07 14920p 1.0814e-07 14940p 1.2147e-06 14960p 1.0711e-06 14980p 1.4917e-07
+ 15000p -6.8705e-07 15020p -3.7431e-07 15040p 9.7893e-07 15060p 1.6078e-06 15080p 4.8941e-07 15100p -5.8036e-07
+ 15120p 9.2643e-07 15140p -3.3772e-07 15160p -3.6706e-07 15180p -2.5107e-07 15200p 5.3113e-07 15220p 2.4775e-07
+ 15240p 8.9352e-07 15260p 1.1668e-06 15280p 4.6192e-07 15300p -2.0990e-06 15320p -1.5269e-06 15340p 1.4273e-07
+ 15360p -5.8237e-08 15380p 1.9433e-06 15400p -2.7193e-08 15420p -1.3735e-07 15440p 8.4950e-07 15460p 9.5799e-07
+ 15480p -2.1187e-07 15500p 4.2588e-07 15520p -1.0202e-06 15540p -8.4884e-07 15560p 1.1098e-06 15580p -1.2664e-06
+ 15600p 8.3008e-07 15620p 6.1010e-07 15640p 6.9278e-07 15660p 8.2155e-07 15680p 5.0748e-07 15700p -1.9273e-06
+ 15720p -9.0394e-07 15740p -5.4118e-07 15760p 8.2334e-07 15780p -1.0150e-06 15800p -6.3441e-07 15820p -3.2653e-07
+ 15840p 1.1848e-06 15860p -1.2969e-06 15880p -1.2185e-06 15900p 5.6445e-07 15920p -1.9130e-06 15940p 2.9878e-07
+ 15960p -4.0864e-07 15980p -1.4193e-06 16000p -3.7824e-07 16020p -9.0192e-07 16040p 1.5101e-07 16060p 3.2744e-07
+ 16080p 1.3401e-06 16100p -1.1507e-08 16120p 9.0498e-08 16140p -5.1958e-07 16160p -2.1272e-08 16180p 9.4464e-07
+ 16200p -1.7331e-06 16220p 5.9322e-07 16240p -4.8166e-07 16260p 6.6501e-08 16280p 2.9254e-07 16300p 7.6553e-07
+ 16320p 2.1456e-07 16340p -3.5326e-07 16360p 2.8052e-07 16380p 1.0686e-08 16400p -1.8405e-07 16420p 1.8463e-07
+ 16440p 7.8622e-07 16460p 1.2450e-07 16480p 1.3992e-07 16500p -1.1588e-06 16520p -1.1431e-07 16540p -1.6722e-06
+ 16560p 6.4801e-07 16580p -8.4533e-07 16600p 1.1658e-06 16620p 2.6941e-06 16640p -3.5766e-07 16660p 1.1967e-06
+ 16680p 3.6324e-07 16700p -5.0129e-07 16720p -7.5718e-07 16740p 5.0575e-07 16760p 1.2553e-06 16780p 3.1833e-07
+ 16800p -1.3607e-06 16820p -9.3803e-07 16840p -2.0518e-07 16860p 1.2214e-06 16880p 2.5507e-07 16900p 2.9454e-07
+ 16920p 1.0895e-06 16940p -1.8414e-07 16960p -8.0204e-08 16980p -1.6368e-07 17000p -1.6002e-06 17020p 4.2001e-07
+ 17040p 3.6975e-07 17060p 8.7790e-07 17080p -1.0700e-06 17100p -7.3428e-07 17120p 8.4102e-07 17140p 2.9076e-07
+ 17160p 1.2375e-06 17180p -7.7673e-07 17200p 1.8072e-07 17220p -6.0840e-07 17240p 2.7878e-07 17260p -4.3654e-07
+ 17280p 4.8237e-07 17300p 9.7323e-07 17320p 6.0774e-07 17340p -1.6274e-06 17360p 8.4636e-07 17380p 4.0279e-07
+ 17400p -9.3872e-07 17420p -7.9719e-07 17440p 7.4761e-09 17460p 5.1618e-07 17480p -4.0563e-07 17500p -1.4603e-06
+ 17520p 2.5342e-07 17540p 1.5283e-07 17560p 2.1970e-06 17580p -1.1597e-06 17600p 2.2714e-06 17620p 1.5702e-06
+ 17640p 2.7281e-07 17660p 1.4931e-06 17680p 8.6904e-08 17700p 8.8005e-07 17720p -6.6039e-07 17740p 7.1728e-08
+ 17760p -9.1314e-07 17780p -1.4179e-06 17800p -2.4449e-07 17820p -5.9300e-07 17840p 5.1553e-07 17860p 1.1437e-06
+ 17880p -1.5224e-07 17900p 5.3039e-08 17920p 1.6913e-07 17940p -1.5102e-06 17960p 2.4217e-07 17980p 1.0215e-08
+ 18000p -4.1691e-08 18020p -9.9034e-07 18040p -1.7837e-06 18060p -2.2523e-07 18080p 2.8454e-07 18100p 1.2068e-06
+ 18120p 1.0181e-06 18140p 1.3098e-06 18160p 3.3296e-07 18180p 1.0406e-06 18200p -1.8541e-07 18220p 5.6559e-07
+ 18240p 8.3863e-07 18260p 2.4204e-06 18280p 2.1837e-07 18300p -1.1453e-06 18320p 1.2400e-06 18340p -7.1217e-07
+ 18360p -5.4609e-08 18380p -2.6479e-07 18400p -8.1698e-07 18420p 1.2013e-06 18440p 5.3645e-07 18460p -5.5082e-07
+ 18480p 6.2405e-08 18500p -3.8991e-07 18520p 5.5368e-07 18540p -3.4070e-07 18560p -6.8955e-07 18580p -5.7988e-07
+ 18600p -3.9317e-07 18620p 2.6043e-07 18640p -8.2699e-07 18660p -8.0433e-08 18680p 3.9922e-07 18700p 2.1035e-06
+ 18720p 7.7062e-07 18740p -2.6854e-06 18760p -4.5997e-07 18780p -3.5723e-07 18800p 2.8835e-07 18820p 1.4124e-06
+ 18840p 6.6787e-07 18860p -2.0726e-06 18880p 2.7628e-07 18900p 9.7257e-08 18920p 3.7168e-07 18940p 1.2230e-06
+ 18960p -9.8177e-07 18980p 9.9276e-07 19000p -1.4885e-06 19020p 4.5740e-08 19040p 3.4254e-07 19060p 2.0561e-06
+ 19080p -6.3210e-07 19100p -1.5245e-06 19120p 6.1841e-07 19140p -5.9511e-07 19160p 1.4074e-06 19180p -6.3725e-07
+ 19200p -7.8954e-07 19220p 1.1200e-06 19240p 7.6888e-08 19260p 9.0071e-07 19280p -1.2872e-06 19300p 1.4860e-06
+ 19320p -5.3001e-07 19340p 7.3750e-07 19360p -9.0445e-07 19380p -1.3956e-06 19400p -2.3114e-07 19420p 1.5702e-07
+ 19440p 1.4190e-06 19460p 3.1504e-07 19480p 6.4396e-07 19500p 5.9303e-07 19520p 2.7991e-06 19540p -7.3633e-07
+ 19560p 1.1296e-06 19580p -1.3433e-07 19600p 2.3470e-07 19620p -4.9208e-07 19640p 1.0462e-06 19660p -1.1294e-06
+ 19680p -1.1901e-06 19700p -1.8704e-07 19720p -1.0422e-06 19740p 6.3295e-07 19760p 8.2971e-07 19780p -6.7770e-07
+ 19800p 7.0545e-07 19820p -5.9584e-07 19840p -3.9809e-08 19860p 6.0853e-09 19880p 1.6888e-06 19900p -3.8490e-10
+ 19920p -8.2077e-07 19940p -8.2579e-07 19960p 1.0800e-06 19980p -1.5021e-06 20000p -4.2322e-07 20020p -3.4219e-07
+ 20040p -2.2055e-06 20060p -4.2233e-07 20080p 9.0194e-07 20100p 2.0729e-07 20120p -8.1069e-07 20140p 6.2124e-07
+ 20160p 4.6489e-07 20180p 1.8220e-06 20200p -6.6810e-07 20220p -3.4985e-07 20240p 3.6973e-08 20260p -1.2482e-07
+ 20280p 7.7739e-08 20300p -9.6695e-08 20320p -6.2540e-07 20340p -1.4440e-06 20360p -5.0486e-07 20380p -1.2533e-06
+ 20400p -9.4681e-07 20420p -4.9338e-07 20440p 4.5250e-07 20460p 7.6298e-07 20480p -9.3999e-07 20500p 2.6765e-07
+ 20520p 7.1275e-07 20540p -5.1916e-08 20560p -1.4897e-06 20580p -1.9544e-06 20600p 6.9914e-07 20620p 8.0775e-07
+ 20640p 2.3160e-07 20660p -9.6688e-07 20680p 1.2883e-06 20700p 1.0725e-06 20720p -6.1986e-08 20740p -2.2203e-07
+ 20760p -1.7838e-06 20780p 6.5399e-07 20800p -1.4751e-06 20820p 5.8962e-07 20840p 6.3323e-07 20860p 6.1124e-08
+ 20880p 1.3983e-06 20900p -3.1345e-07 20920p 5.0759e-07 20940p 6.9419e-07 20960p 2.0092e-07 20980p -3.9963e-07
+ 21000p 1.0845e-06 21020p 3.5780e-07 21040p -1.9601e-07 21060p -1.7193e-07 21080p 9.4686e-08 21100p 2.0304e-06
+ 21120p 7.3159e-08 21140p -2.3770e-07 21160p -9.8074e-07 21180p -1.1202e-06 21200p -1.7304e-06 21220p 1.8839e-07
+ 21240p 2.7449e-09 21260p -9.4880e-07 21280p -1.3617e-06 21300p -3.1760e-07 21320p -4.9610e-07 21340p -1.2271e-06
+ 21360p 2.4663e-07 21380p 1.0319e-07 21400p -7.1097e-08 21420p 6.6874e-07 21440p -6.1345e-07 21460p 1.1977e-06
+ 21480p -9.3970e-07 21500p 4.3633e-07 21520p 5.4492e-07 21540p -2.6147e-07 21560p 2.8891e-07 21580p -1.1834e-06
+ 21600p -1.3808e-06 21620p -2.0922e-07 21640p -6.8525e-07 21660p 5.0428e-07 21680p -1.1595e-09 21700p 5.2695e-07
+ 21720p 2.5869e-07 21740p 1.5509e-07 21760p 5.5345e-08 21780p -3.6410e-07 21800p -4.4690e-07 21820p 1.8029e-06
+ 21840p -1.6139e-06 21860p -1.9711e-07 21880p 8.7430e-07 21900p 3.4807e-07 21920p 1.2386e-06 21940p 4.6470e-07
+ 21960p -1.1668e-06 21980p -3.2694e-07 22000p -1.2949e-06 22020p 8.5571e-07 22040p 1.2676e-06 22060p -4.2931e-07
+ 22080p 4.5600e-07 22100p -4.0334e-07 22120p -1.3292e-06 22140p -4.3729e-07 22160p -1.4603e-06 22180p -5.4832e-07
+ 22200p 1.5324e-07 22220p 6.1616e-07 22240p 1.1280e-06 22260p -3.3845e-07 22280p 1.7305e-07 22300p 3.3955e-07
+ 22320p 4.6013e-07 22340p -2.6066e-06 22360p -7.4164e-07 22380p 6.7474e-07 22400p -1.0503e-06 22420p 1.7953e-07
+ 22440p 7.0661e-07 22460p -1.7515e-06 22480p -2.1682e-07 22500p 1.6761e-07 22520p -3.6733e-08 22540p -1.4244e-06
+ 22560p 2.6415e-07 22580p -5.5370e-07 22600p 6.9084e-07 22620p 3.3685e-07 22640p -5.4647e-07 22660p 1.0566e-07
+ 22680p -6.7534e-07 22700p -6.8536e-07 22720p -1.4784e-06 22740p -2.7263e-07 22760p 6.6463e-07 22780p 4.0683e-08
+ 22800p -8.4708e-08 22820p -6.3511e-07 22840p -5.4335e-07 22860p 5.9636e-07 22880p -1.4198e-06 22900p 1.7802e-06
+ 22920p -1.3550e-07 22940p 1.8759e-06 22960p 9.7636e-07 22980p -4.5887e-07 23000p 5.7668e-07 23020p 1.4481e-07
+ 23040p 3.2811e-07 23060p 6.2483e-07 23080p -5.8420e-07 23100p -6.4987e-07 23120p -4.7155e-07 23140p -1.3268e-06
+ 23160p -3.3406e-07 23180p 1.0735e-07 23200p 1.2470e-07 23220p 7.1880e-08 23240p -4.5930e-07 23260p 6.0410e-07
+ 23280p -1.9531e-06 23300p -4.6610e-07 23320p -4.0659e-07 23340p 6.9412e-07 23360p 4.8344e-07 23380p 6.0409e-07
+ 23400p -1.0573e-07 23420p 7.3343e-07 23440p -1.0262e-06 23460p -6.1277e-08 23480p -2.0290e-06 23500p 1.4124e-06
+ 23520p 1.3016e-06 23540p -6.7097e-07 23560p -8.9707e-07 23580p -2.0227e-06 23600p -1.5137e-06 23620p -2.5833e-08
+ 23640p -2.7727e-07 23660p -1.4637e-06 23680p -5.8544e-07 23700p -7.3394e-07 23720p 2.8738e-07 23740p 5.0429e-07
+ 23760p -3.3157e-07 23780p -2.9868e-08 23800p -1.3782e-07 23820p -2.0130e-06 23840p 2.9124e-08 23860p -1.9016e-07
+ 23880p 5.4367e-07 23900p -1.7839e-06 23920p 5.5722e-07 23940p -7.0538e-07 23960p 1.1023e-07 23980p 9.6059e-07
+ 24000p -1.4576e-06 24020p -1.3095e-06 24040p 7.6666e-07 24060p -1.1550e-06 24080p -9.9140e-07 24100p 4.1453e-07
+ 24120p -3.1036e-07 24140p 5.7351e-07 24160p 1.4340e-07 24180p -1.4942e-07 24200p 7.6067e-07 24220p 1.8445e-06
+ 24240p -2.1465e-07 24260p 1.2073e-06 24280p 8.9600e-07 24300p -2.4963e-08 24320p 2.8759e-07 24340p -9.6764e-07
+ 24360p -6.7852e-07 24380p 1.2638e-07 24400p -1.6567e-07 24420p 1.0482e-06 24440p -1.2928e-06 24460p -3.8673e-07
+ 24480p -6.9663e-07 24500p -2.5922e-07 24520p 9.2581e-07 24540p -1.2080e-06 24560p 6.4382e-07 24580p -6.5232e-07
+ 24600p -4.1265e-07 24620p 7.7855e-07 24640p -3.7505e-07 24660p 4.8126e-07 24680p -1.6328e-08 24700p -2.7443e-07
+ 24720p -4.4265e-07 24740p -1.6764e-06 24760p -7.8925e-07 24780p 3.3705e-08 24800p 6.6471e-08 24820p -1.4576e-06
+ 24840p 7.8854e-07 24860p 4.0294e-07 24880p -1.2847e-06 24900p -1.0510e-06 24920p 3.4563e-07 24940p -1.6948e-06
+ 24960p -7.7855e-07 24980p -1.5708e-07 25000p -2.2234e-07 25020p -1.5848e-07 25040p 2.4581e-07 25060p -8.2422e-07
+ 25080p -5.4310e-07 25100p 1.7453e-06 25120p -1.3658e-06 25140p -5.0689e-07 25160p -1.5277e-09 25180p -6.8309e-07
+ 25200p 1.0005e-06 25220p -3.3496e-08 25240p 5.8439e-07 25260p -2.4527e-06 25280p 9.7306e-07 25300p 9.3858e-07
+ 25320p -7.7645e-07 25340p 1.0820e-06 25360p 1.4553e-07 25380p 7.4305e-07 25400p 1.5408e-06 25420p 2.2461e-10
+ 25440p -1.0018e-06 25460p -9.8508e-08 25480p -1.2368e-06 25500p -8.0902e-07 25520p -7.7388e-07 25540p -7.2546e-07
+ 25560p 9.6661e-07 25580p 6.7051e-07 25600p -8.8940e-07 25620p 9.3865e-07 25640p -1.5920e-06 25660p -6.6947e-07
+ 25680p -2.0207e-07 25700p 9.9549e-07 25720p 5.8130e-07 25740p 3.3743e-07 25760p 1.1028e-06 25780p 5.7605e-07
+ 25800p 1.1626e-06 25820p -7.7516e-07 25840p -1.5880e-06 25860p -4.4067e-07 25880p 6.8439e-07 25900p 1.7155e-07
+ 25920p 7.3906e-07 25940p 5.7869e-07 25960p 4.0387e-07 25980p 6.7702e-07 26000p -7.0458e-07 26020p 9.2519e-07
+ 26040p -9.6531e-07 26060p -1.6189e-07 26080p -1.3334e-06 26100p 3.9694e-07 26120p -1.4565e-06 26140p 1.2080e-06
+ 26160p -1.2694e-06 26180p 1.7547e-07 26200p -1.8399e-07 26220p -8.4798e-07 26240p 1.0678e-06 26260p -4.4378e-07
+ 26280p 1.2634e-06 26300p -9.8185e-07 26320p -7.8024e-07 26340p -1.8591e-06 26360p 4.4104e-07 26380p 7.6904e-07
+ 26400p 1.4561e-07 26420p -2.0239e-07 26440p -8.8635e-07 26460p 2.0614e-06 26480p 6.1333e-07 26500p -1.7176e-06
+ 26520p -3.3521e-07 26540p -2.4065e-06 26560p 1.3676e-06 26580p 1.7270e-06 26600p 1.2631e-06 26620p -1.0267e-07
+ 26640p -5.8771e-07 26660p -1.3188e-06 26680p 4.2634e-07 26700p -7.2535e-07 26720p -3.9197e-07 26740p -6.2939e-07
+ 26760p -3.3088e-07 26780p 7.5736e-07 26800p 1.4715e-06 26820p 8.4947e-08 26840p -3.3138e-08 26860p -1.0546e-06
+ 26880p -1.1590e-06 26900p -1.0092e-06 26920p 7.4913e-07 26940p 1.7464e-07 26960p 8.2576e-07 26980p 3.3500e-07
+ 27000p -4.1007e-07 27020p -1.1690e-06 27040p -3.7898e-07 27060p -1.3363e-06 27080p 1.7624e-06 27100p 1.9835e-07
+ 27120p -3.7665e-07 27140p 1.7578e-06 27160p -3.9117e-07 27180p 4.5963e-07 27200p -1.9161e-07 27220p 2.8015e-07
+ 27240p -3.7616e-07 27260p 4.0360e-07 27280p 1.2485e-06 27300p -1.1852e-06 27320p -2.0545e-06 27340p 1.1824e-06
+ 27360p 1.1043e-07 27380p 7.5049e-07 27400p -3.0370e-07 27420p 1.3595e-06 27440p 1.6118e-06 27460p -1.1026e-06
+ 27480p 5.6874e-07 27500p -5.9590e-07 27520p -1.5058e-06 27540p -3.1866e-07 27560p 4.7025e-07 27580p -1.2912e-06
+ 27600p -1.2171e-06 27620p 1.0695e-06 27640p -2.3703e-08 27660p 3.1096e-07 27680p -1.0952e-06 27700p -6.5320e-07
+ 27720p 4.9280e-08 27740p 1.0678e-07 27760p 6.5637e-08 27780p 1.3773e-06 27800p 7.8746e-08 27820p -1.4680e-06
+ 27840p -8.7338e-07 27860p -1.3385e-07 27880p 1.0776e-06 27900p -7.1169e-07 27920p -4.4532e-07 27940p -1.1630e-07
+ 27960p -7.3772e-07 27980p -8.4708e-07 28000p -3.1430e-07 28020p 8.0147e-07 28040p 3.3548e-07 28060p -3.6764e-07
+ 28080p 2.5857e-07 28100p -1.2763e-06 28120p 7.9771e-07 28140p 5.6249e-07 28160p 1.5961e-07 28180p -1.5964e-06
+ 28200p 1.7370e-06 28220p -2.7746e-06 28240p -1.0223e-06 28260p -9.5107e-07 28280p 5.1815e-07 28300p -1.4781e-06
+ 28320p 9.9614e-08 28340p -2.5366e-07 28360p -3.7969e-07 28380p 6.6383e-07 28400p 1.1814e-06 28420p 2.4722e-07
+ 28440p -3.6394e-07 28460p -2.1877e-06 28480p 1.2253e-06 28500p -3.8641e-07 28520p -1.7984e-06 28540p 3.3611e-08
+ 28560p 1.2079e-06 28580p -2.3883e-07 28600p -1.1736e-06 28620p 1.9449e-06 28640p 4.5211e-07 28660p 2.0899e-07
+ 28680p 8.2177e-07 28700p -2.0785e-06 28720p -1.6496e-07 28740p -2.5039e-07 28760p 1.9653e-06 28780p -6.1148e-07
+ 28800p -6.0014e-07 28820p -1.3626e-06 28840p -8.4392e-07 28860p -2.8127e-07 28880p 1.4616e-07 28900p -2.7328e-07
+ 28920p 1.7357e-06 28940p 3.5761e-07 28960p 4.9146e-07 28980p 1.1570e-06 29000p 4.8818e-07 29020p -5.6487e-07
+ 29040p -1.4979e-06 29060p 2.3855e-07 29080p -8.4478e-07 29100p 1.1139e-06 29120p -7.8750e-07 29140p -2.1193e-06
+ 29160p -4.9179e-08 29180p 8.9159e-07 29200p -2.7599e-07 29220p 7.9571e-08 29240p 5.3892e-08 29260p 1.4850e-06
+ 29280p 1.8794e-07 29300p -1.2514e-07 29320p -6.5041e-07 29340p -1.5877e-06 29360p 1.1970e-06 29380p 9.5997e-07
+ 29400p -9.6004e-07 29420p 4.6666e-07 29440p 2.0863e-07 29460p -4.3803e-07 29480p -3.7641e-07 29500p 5.9802e-07
+ 29520p -1.1921e-06 29540p -5.6699e-07 29560p -1.6174e-07 29580p -9.7911e-08 29600p -2.8367e-07 29620p 1.0781e-07
+ 29640p 3.9372e-07 29660p -9.0782e-07 29680p -1.3663e-08 29700p -5.7349e-07 29720p 1.2865e-06 29740p -1.3759e-06
+ 29760p -3.0559e-07 29780p 5.4783e-07 29800p -3.5083e-07 29820p -3.9442e-07 29840p -5.8162e-07 29860p 1.9727e-07
+ 29880p -1.1511e-06 29900p -1.6151e-07 29920p -1.7875e-07 29940p -1.4219e-06 29960p 1.6625e-07 29980p -5.0748e-07
+ 30000p 2.0156e-07 30020p 7.0682e-07 30040p 2.3633e-07 30060p -1.1544e-06 30080p 2.1952e-07 30100p -1.5332e-06
+ 30120p -7.7069e-07 30140p 1.4541e-06 30160p -6.3888e-08 30180p 1.3545e-06 30200p -2.3105e-07 30220p -5.5821e-08
+ 30240p -1.0815e-06 30260p 7.9788e-07 30280p -2.4205e-07 30300p 5.1138e-07 30320p 3.4036e-07 30340p 4.3262e-07
+ 30360p 2.4514e-07 30380p -8.5199e-08 30400p -4.9044e-08 30420p -6.7749e-07 30440p -1.9827e-06 30460p 4.0369e-07
+ 30480p 1.8582e-06 30500p 9.4794e-07 30520p 2.0958e-06 30540p 4.1193e-07 30560p -9.0368e-07 30580p -9.2316e-07
+ 30600p 6.5805e-07 30620p 2.9244e-07 30640p -1.6739e-07 30660p 6.6124e-07 30680p -8.1058e-07 30700p 4.6526e-07
+ 30720p -2.6603e-07 30740p 1.3521e-07 30760p 1.0749e-06 30780p -1.3162e-07 30800p 1.2497e-06 30820p 1.2078e-06
+ 30840p -6.9262e-07 30860p 2.1177e-06 30880p -1.1274e-06 30900p -8.8224e-08 30920p 6.7522e-07 30940p -2.0736e-06
+ 30960p 9.4686e-07 30980p 1.0438e-06 31000p -9.5189e-08 31020p 2.5625e-07 31040p 2.0503e-07 31060p -1.8131e-07
+ 31080p 9.8652e-07 31100p -3.3002e-07 31120p -3.0265e-08 31140p 3.4330e-07 31160p 7.8534e-07 31180p 1.0157e-06
+ 31200p -1.3385e-06 31220p -1.8439e-06 31240p -1.1585e-07 31260p -3.9991e-08 31280p -9.7815e-07 31300p 2.8766e-07
+ 31320p 5.8304e-07 31340p 3.5736e-07 31360p 1.5139e-06 31380p -9.3695e-07 31400p 2.9056e-08 31420p 1.7684e-06
+ 31440p 6.2747e-07 31460p -1.0125e-06 31480p 1.9155e-07 31500p 1.0834e-06 31520p 1.9079e-06 31540p 6.1130e-07
+ 31560p 1.0717e-06 31580p -1.0084e-06 31600p -2.2190e-07 31620p 1.0952e-06 31640p -8.7213e-07 31660p -5.2870e-08
+ 31680p -1.7023e-06 31700p 1.3536e-06 31720p -1.1776e-07 31740p 5.1866e-07 31760p -1.3712e-06 31780p -1.1980e-06
+ 31800p 1.6584e-06 31820p -3.1228e-07 31840p -4.9648e-07 31860p 4.6726e-07 31880p 5.0627e-07 31900p -1.7913e-06
+ 31920p -8.9077e-07 31940p 4.6314e-08 31960p 4.7990e-09 31980p 3.2085e-07 32000p -3.9208e-07 32020p -2.5588e-07
+ 32040p 1.9629e-07 32060p -6.2920e-07 32080p -7.6252e-07 32100p -5.0117e-07 32120p 4.9679e-09 32140p -1.3777e-07
+ 32160p -4.3802e-07 32180p -2.3092e-07 32200p -4.7417e-08 32220p 2.8955e-07 32240p 3.2736e-07 32260p -1.1774e-06
+ 32280p 8.8366e-07 32300p -1.4636e-06 32320p 4.9304e-07 32340p -6.4933e-07 32360p 5.2206e-07 32380p 9.5878e-07
+ 32400p -1.7207e-06 32420p 5.3977e-07 32440p 2.4012e-07 32460p -4.3183e-07 32480p 3.3971e-07 32500p -4.6082e-07
+ 32520p 9.7048e-08 32540p -9.6668e-07 32560p 7.0138e-07 32580p 5.2386e-07 32600p 6.6282e-07 32620p -6.0731e-07
+ 32640p 1.6579e-06 32660p 1.7823e-06 32680p -9.2218e-08 32700p -3.9153e-07 32720p -3.8354e-07 32740p 6.1064e-07
+ 32760p 9.2043e-07 32780p -6.9109e-07 32800p -1.8539e-06 32820p 3.9911e-07 32840p -5.0871e-08 32860p 1.4181e-07
+ 32880p 4.5502e-07 32900p -1.0237e-06 32920p 4.3095e-08 32940p -2.8663e-07 32960p 3.2429e-07 32980p 1.0892e-06
+ 33000p -1.7951e-08 33020p -7.9824e-07 33040p 1.1089e-06 33060p 6.2054e-07 33080p -2.0881e-07 33100p -1.6616e-06
+ 33120p -8.2195e-07 33140p 1.0144e-07 33160p 4.6671e-07 33180p -5.1035e-07 33200p 3.6261e-07 33220p -6.0944e-07
+ 33240p -4.1861e-07 33260p 4.4656e-07 33280p -2.8250e-07 33300p 8.8825e-08 33320p 7.5447e-07 33340p 9.8418e-07
+ 33360p -5.7423e-07 33380p -2.7016e-07 33400p -1.2420e-06 33420p -1.2246e-06 33440p 2.2611e-07 33460p -5.1618e-07
+ 33480p -1.7237e-06 33500p 4.3285e-07 33520p -8.0651e-07 33540p -3.3043e-07 33560p 3.2941e-07 33580p 3.1133e-07
+ 33600p -1.0029e-07 33620p -1.8499e-06 33640p 4.6232e-07 33660p -5.8665e-07 33680p -1.3295e-06 33700p -2.0441e-06
+ 33720p 1.1438e-06 33740p 7.9206e-08 33760p 5.2343e-08 33780p 5.0178e-07 33800p -1.1908e-07 33820p -1.3825e-06
+ 33840p 5.6581e-07 33860p 8.5652e-07 33880p 4.1965e-07 33900p 1.3413e-06 33920p 1.6739e-06 33940p -7.6548e-07
+ 33960p -4.4586e-07 33980p 7.5516e-07 34000p 1.1484e-07 34020p 1.4636e-07 34040p 7.9943e-07 34060p 6.2454e-07
+ 34080p -4.4128e-07 34100p 7.0036e-08 34120p -6.8392e-07 34140p -2.1777e-07 34160p -1.0435e-06 34180p -1.8119e-06
+ 34200p -4.8867e-07 34220p -5.7320e-07 34240p 7.6593e-07 34260p 1.3792e-06 34280p -1.5251e-08 34300p 3.8782e-07
+ 34320p -6.0928e-07 34340p -8.7046e-07 34360p -2.9181e-07 34380p -2.9168e-07 34400p 2.3274e-07 34420p 6.8875e-08
+ 34440p 1.4610e-06 34460p -2.2622e-07 34480p -1.5166e-06 34500p 7.8581e-08 34520p -6.2335e-07 34540p 1.5500e-07
+ 34560p 9.8424e-07 34580p -6.0614e-07 34600p -9.5757e-08 34620p 4.3834e-07 34640p -8.7790e-07 34660p 1.6818e-07
+ 34680p 4.6518e-07 34700p 7.0634e-07 34720p 9.6307e-07 34740p 4.7541e-07 34760p 3.2928e-07 34780p -1.2741e-06
+ 34800p -2.4325e-06 34820p -8.8915e-07 34840p 1.2592e-06 34860p 8.5216e-08 34880p -2.0467e-06 34900p -3.9801e-07
+ 34920p 3.0680e-07 34940p -1.6826e-06 34960p 4.9831e-07 34980p -1.0478e-06 35000p 9.2082e-07 35020p 1.1992e-08
+ 35040p 2.7701e-06 35060p -1.2111e-06 35080p 2.4139e-07 35100p -1.3387e-06 35120p 1.0220e-06 35140p 1.0197e-07
+ 35160p 8.1893e-07 35180p 8.3625e-08 35200p -1.0614e-06 35220p -5.9343e-07 35240p -1.1193e-06 35260p -9.4710e-07
+ 35280p 1.2370e-07 35300p 9.5598e-07 35320p 7.6551e-07 35340p 4.5621e-07 35360p -5.1257e-07 35380p 4.5293e-07
+ 35400p -7.7363e-07 35420p 1.7982e-07 35440p 7.4736e-07 35460p -1.7282e-07 35480p -4.2686e-07 35500p -3.9346e-07
+ 35520p 5.4596e-07 35540p -2.8328e-07 35560p -1.2814e-06 35580p -3.7688e-07 35600p -9.6035e-07 35620p 1.3415e-06
+ 35640p 6.0574e-09 35660p -1.3262e-06 35680p 2.3335e-07 35700p 6.4058e-07 35720p 3.3544e-07 35740p -3.2805e-07
+ 35760p 1.2885e-07 35780p 2.4545e-07 35800p 8.9524e-07 35820p 3.2174e-07 35840p 2.0295e-06 35860p -1.9711e-07
+ 35880p 1.3668e-06 35900p 1.2039e-08 35920p -1.5329e-06 35940p -1.0562e-06 35960p -1.6345e-06 35980p -1.5447e-06
+ 36000p 1.0741e-06 36020p -5.9380e-07 36040p 5.3661e-07 36060p -8.0234e-07 36080p -1.4470e-08 36100p -9.4753e-07
+ 36120p 7.7265e-07 36140p -2.3085e-07 36160p -4.0838e-07 36180p -1.4948e-07 36200p 1.9469e-06 36220p 3.9823e-07
+ 36240p 7.4590e-07 36260p -1.1162e-06 36280p -5.8516e-07 36300p 2.6134e-07 36320p -1.6677e-06 36340p 1.1940e-06
+ 36360p 2.3947e-07 36380p -1.9060e-08 36400p -1.8093e-07 36420p -2.1356e-07 36440p -4.5596e-07 36460p 1.2440e-06
+ 36480p 6.1249e-07 36500p 1.1106e-06 36520p -2.7560e-07 36540p -7.9176e-07 36560p 1.2129e-06 36580p -1.0941e-06
+ 36600p -5.4973e-07 36620p 6.3370e-07 36640p 9.6803e-07 36660p -1.1823e-06 36680p -2.4948e-07 36700p 2.0523e-08
+ 36720p -1.2364e-07 36740p -7.7427e-07 36760p 6.0102e-07 36780p -4.7485e-07 36800p -2.1983e-07 36820p -2.0201e-06
+ 36840p -1.0301e-07 36860p -1.7435e-06 36880p 6.2787e-07 36900p 4.3664e-07 36920p -4.6047e-07 36940p 1.3997e-07
+ 36960p 9.2349e-08 36980p -1.3709e-07 37000p 3.1901e-07 37020p -1.1576e-07 37040p -4.3178e-07 37060p -7.1615e-07
+ 37080p 1.4945e-06 37100p 1.6834e-07 37120p -2.3391e-08 37140p 6.4127e-07 37160p -3.5318e-07 37180p -3.4751e-07
+ 37200p 5.9043e-07 37220p 9.1488e-07 37240p 5.9534e-07 37260p -1.3313e-06 37280p 4.6177e-08 37300p -2.6246e-08
+ 37320p 4.0063e-07 37340p -7.9683e-07 37360p -9.4379e-07 37380p -1.1018e-07 37400p -8.0034e-07 37420p -9.5808e-07
+ 37440p -6.8359e-08 37460p 8.2042e-07 37480p 1.1449e-07 37500p 9.8980e-07 37520p -8.9611e-07 37540p 6.2401e-07
+ 37560p -1.7603e-08 37580p -7.9101e-07 37600p -3.8131e-07 37620p -7.7356e-07 37640p -2.0085e-07 37660p -6.7442e-07
+ 37680p 1.1135e-06 37700p -3.2815e-07 37720p -1.2751e-06 37740p -1.8273e-07 37760p 3.3494e-07 37780p -2.9156e-07
+ 37800p 7.5720e-07 37820p -8.1905e-07 37840p -7.6933e-07 37860p 1.4363e-06 37880p -4.9130e-09 37900p 4.7298e-07
+ 37920p 4.3181e-07 37940p 5.0418e-07 37960p 2.9805e-08 37980p -1.7772e-07 38000p 9.5428e-07 38020p -4.4400e-07
+ 38040p 9.4725e-08 38060p 6.0070e-07 38080p -3.5857e-07 38100p -1.3681e-06 38120p 4.0035e-07 38140p 9.5070e-07
+ 38160p 2.1922e-07 38180p -1.4921e-06 38200p 5.6150e-07 38220p 1.7371e-06 38240p -1.3747e-06 38260p -2.4055e-06
+ 38280p -2.2189e-07 38300p 6.3092e-08 38320p 6.8721e-07 38340p 7.2019e-07 38360p 7.9497e-08 38380p 4.7591e-07
+ 38400p 2.9434e-07 38420p 1.0769e-07 38440p -5.1800e-08 38460p -1.3649e-07 38480p 6.1939e-07 38500p 3.5671e-07
+ 38520p -3.7762e-07 38540p 9.6366e-07 38560p -6.4119e-07 38580p -2.0419e-07 38600p 1.1831e-07 38620p -1.6754e-06
+ 38640p -3.3280e-07 38660p 7.5251e-07 38680p 7.1637e-07 38700p -1.0507e-06 38720p -7.2977e-07 38740p -9.4672e-07
+ 38760p -2.0743e-07 38780p -5.6433e-08 38800p -1.4015e-06 38820p 2.7939e-07 38840p 6.2889e-08 38860p -6.4278e-08
+ 38880p -5.9086e-07 38900p -1.6145e-07 38920p -1.5628e-06 38940p 2.0336e-07 38960p 1.8561e-07 38980p -9.2733e-08
+ 39000p -1.0361e-06 39020p 1.1184e-06 39040p 9.9248e-07 39060p -1.6442e-06 39080p 3.6349e-07 39100p 1.3419e-07
+ 39120p -2.2533e-06 39140p 4.5466e-07 39160p 5.7125e-07 39180p 6.3286e-07 39200p 1.4203e-07 39220p -5.7117e-07
+ 39240p -4.4836e-07 39260p 4.5010e-07 39280p 1.0287e-06 39300p -4.2738e-07 39320p -2.4248e-07 39340p 6.1319e-07
+ 39360p -1.8853e-06 39380p 3.9440e-07 39400p -1.9975e-07 39420p -1.9198e-06 39440p 6.7845e-07 39460p -7.9829e-07
+ 39480p 6.9735e-07 39500p 1.2100e-06 39520p -1.0869e-06 39540p -1.0457e-06 39560p -5.5625e-09 39580p -1.5283e-06
+ 39600p 6.4454e-07 39620p 1.6969e-07 39640p 8.6631e-07 39660p -1.5976e-06 39680p 1.8463e-07 39700p 4.1459e-07
+ 39720p -1.5661e-06 39740p 7.9186e-07 39760p -1.1970e-06 39780p 1.7017e-07 39800p -1.1414e-06 39820p 7.0330e-07
+ 39840p 1.5082e-06 39860p 6.8937e-08 39880p 4.5045e-08 39900p 1.1589e-06 39920p -3.7131e-07 39940p 6.6544e-08
+ 39960p 7.4320e-07 39980p 3.9807e-07 40000p 1.4103e-06 40020p 0.0000e+00
+ ) td={t_noise}
