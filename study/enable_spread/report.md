# Enable latch spread study

Written by `python3 -m study.enable_spread report` at commit b53d5f9 from the jobs in build/study/enable_spread/, 40 seeds at tt and ss with the kit's tt_mm and ss_mm sections.

## Spread of the full-pulse setup and hold (ps)

| cell | X | corner | load, CLK slew | case | nominal | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|---|---|---|
| kit | 1 | tt | 0.5 fF, 0.01 ns | setup, GATE rising | 103.8 | 104.1 | 9.7 | 83.2 | 124.0 |
| kit | 1 | tt | 0.5 fF, 0.01 ns | setup, GATE falling | 187.5 | 188.1 | 7.2 | 172.3 | 205.1 |
| kit | 1 | tt | 0.5 fF, 0.01 ns | hold, GATE falling | -159.4 | -160.2 | 7.8 | -177.2 | -141.5 |
| kit | 1 | tt | 0.5 fF, 0.01 ns | hold, GATE rising | -68.8 | -69.7 | 7.9 | -84.9 | -53.5 |
| kit | 1 | tt | 152.903 fF, 0.01 ns | setup, GATE rising | no boundary | - | - | - | - |
| kit | 1 | tt | 152.903 fF, 0.01 ns | setup, GATE falling | 159.4 | 160.5 | 7.8 | 141.8 | 177.5 |
| kit | 1 | tt | 152.903 fF, 0.01 ns | hold, GATE falling | no boundary | - | - | - | - |
| kit | 1 | tt | 152.903 fF, 0.01 ns | hold, GATE rising | -68.8 | -69.7 | 7.9 | -84.9 | -53.5 |
| kit | 1 | tt | 0.5 fF, 1.5 ns | setup, GATE rising | 67.2 | 79.1 | 64.3 | -54.5 | 272.4 |
| kit | 1 | tt | 0.5 fF, 1.5 ns | setup, GATE falling | 81.2 | 116.9 | 61.6 | 12.3 | 245.2 |
| kit | 1 | tt | 0.5 fF, 1.5 ns | hold, GATE falling | -11.2 | -24.1 | 66.2 | -222.6 | 116.2 |
| kit | 1 | tt | 0.5 fF, 1.5 ns | hold, GATE rising | -66.9 | -78.4 | 64.5 | -272.1 | 55.7 |
| kit | 1 | tt | 152.903 fF, 1.5 ns | setup, GATE rising | no boundary | - | - | - | - |
| kit | 1 | tt | 152.903 fF, 1.5 ns | setup, GATE falling | 11.6 | 29.0 | 61.5 | -83.4 | 223.4 |
| kit | 1 | tt | 152.903 fF, 1.5 ns | hold, GATE falling | no boundary | - | - | - | - |
| kit | 1 | tt | 152.903 fF, 1.5 ns | hold, GATE rising | -66.9 | -78.4 | 64.5 | -272.1 | 55.7 |
| kit | 1 | ss | 0.5 fF, 0.01 ns | setup, GATE rising | 231.6 | 231.0 | 24.4 | 179.1 | 284.9 |
| kit | 1 | ss | 0.5 fF, 0.01 ns | setup, GATE falling | 295.6 | 297.1 | 14.8 | 267.2 | 331.4 |
| kit | 1 | ss | 0.5 fF, 0.01 ns | hold, GATE falling | -246.9 | -248.3 | 16.1 | -290.8 | -214.4 |
| kit | 1 | ss | 0.5 fF, 0.01 ns | hold, GATE rising | -121.9 | -122.9 | 15.6 | -153.8 | -90.5 |
| kit | 1 | ss | 152.903 fF, 0.01 ns | setup, GATE rising | no boundary | - | - | - | - |
| kit | 1 | ss | 152.903 fF, 0.01 ns | setup, GATE falling | 247.8 | 250.8 | 15.7 | 215.6 | 290.9 |
| kit | 1 | ss | 152.903 fF, 0.01 ns | hold, GATE falling | no boundary | - | - | - | - |
| kit | 1 | ss | 152.903 fF, 0.01 ns | hold, GATE rising | -121.9 | -122.9 | 15.6 | -153.8 | -90.5 |
| kit | 1 | ss | 0.5 fF, 1.5 ns | setup, GATE rising | -12.5 | 1.6 | 74.4 | -147.4 | 233.2 |
| kit | 1 | ss | 0.5 fF, 1.5 ns | setup, GATE falling | -5.0 | 37.6 | 77.8 | -95.1 | 200.2 |
| kit | 1 | ss | 0.5 fF, 1.5 ns | hold, GATE falling | 103.4 | 87.5 | 80.4 | -160.2 | 250.7 |
| kit | 1 | ss | 0.5 fF, 1.5 ns | hold, GATE rising | 25.3 | 10.9 | 79.8 | -229.1 | 170.3 |
| kit | 1 | ss | 152.903 fF, 1.5 ns | setup, GATE rising | no boundary | - | - | - | - |
| kit | 1 | ss | 152.903 fF, 1.5 ns | setup, GATE falling | -102.5 | -78.2 | 74.7 | -222.5 | 165.6 |
| kit | 1 | ss | 152.903 fF, 1.5 ns | hold, GATE falling | no boundary | - | - | - | - |
| kit | 1 | ss | 152.903 fF, 1.5 ns | hold, GATE rising | 25.3 | 10.9 | 79.8 | -229.1 | 170.3 |
| kit | 4 | tt | 0.5 fF, 0.01 ns | setup, GATE rising | 94.1 | 95.5 | 7.3 | 81.2 | 110.8 |
| kit | 4 | tt | 0.5 fF, 0.01 ns | setup, GATE falling | 158.4 | 160.8 | 8.1 | 144.7 | 176.9 |
| kit | 4 | tt | 0.5 fF, 0.01 ns | hold, GATE falling | -152.2 | -153.0 | 8.6 | -170.4 | -137.0 |
| kit | 4 | tt | 0.5 fF, 0.01 ns | hold, GATE rising | -60.9 | -61.7 | 5.7 | -71.8 | -50.7 |
| kit | 4 | tt | 508.127 fF, 0.01 ns | setup, GATE rising | no boundary | - | - | - | - |
| kit | 4 | tt | 508.127 fF, 0.01 ns | setup, GATE falling | 154.4 | 157.3 | 10.2 | 137.1 | 176.6 |
| kit | 4 | tt | 508.127 fF, 0.01 ns | hold, GATE falling | no boundary | - | - | - | - |
| kit | 4 | tt | 508.127 fF, 0.01 ns | hold, GATE rising | -60.9 | -61.7 | 5.7 | -71.8 | -50.7 |
| kit | 4 | tt | 0.5 fF, 1.5 ns | setup, GATE rising | 49.1 | 66.0 | 75.0 | -116.6 | 185.7 |
| kit | 4 | tt | 0.5 fF, 1.5 ns | setup, GATE falling | 1.2 | 34.2 | 56.4 | -82.7 | 140.6 |
| kit | 4 | tt | 0.5 fF, 1.5 ns | hold, GATE falling | 5.3 | -14.9 | 78.8 | -140.1 | 178.5 |
| kit | 4 | tt | 0.5 fF, 1.5 ns | hold, GATE rising | -48.8 | -65.5 | 75.2 | -185.4 | 117.8 |
| kit | 4 | tt | 508.127 fF, 1.5 ns | setup, GATE rising | no boundary | - | - | - | - |
| kit | 4 | tt | 508.127 fF, 1.5 ns | setup, GATE falling | -5.0 | 16.1 | 77.1 | -159.7 | 140.5 |
| kit | 4 | tt | 508.127 fF, 1.5 ns | hold, GATE falling | no boundary | - | - | - | - |
| kit | 4 | tt | 508.127 fF, 1.5 ns | hold, GATE rising | -48.8 | -65.5 | 75.2 | -185.4 | 117.8 |
| kit | 4 | ss | 0.5 fF, 0.01 ns | setup, GATE rising | 229.4 | 231.3 | 14.2 | 203.6 | 261.0 |
| kit | 4 | ss | 0.5 fF, 0.01 ns | setup, GATE falling | 246.6 | 250.0 | 15.8 | 219.9 | 281.7 |
| kit | 4 | ss | 0.5 fF, 0.01 ns | hold, GATE falling | -223.1 | -224.1 | 16.9 | -258.0 | -191.8 |
| kit | 4 | ss | 0.5 fF, 0.01 ns | hold, GATE rising | -122.5 | -123.7 | 10.6 | -142.4 | -101.4 |
| kit | 4 | ss | 508.127 fF, 0.01 ns | setup, GATE rising | no boundary | - | - | - | - |
| kit | 4 | ss | 508.127 fF, 0.01 ns | setup, GATE falling | 230.0 | 236.1 | 20.4 | 196.9 | 276.0 |
| kit | 4 | ss | 508.127 fF, 0.01 ns | hold, GATE falling | no boundary | - | - | - | - |
| kit | 4 | ss | 508.127 fF, 0.01 ns | hold, GATE rising | -122.5 | -123.7 | 10.6 | -142.4 | -101.4 |
| kit | 4 | ss | 0.5 fF, 1.5 ns | setup, GATE rising | -9.7 | 11.7 | 86.4 | -197.8 | 155.1 |
| kit | 4 | ss | 0.5 fF, 1.5 ns | setup, GATE falling | -67.2 | -48.1 | 54.6 | -159.5 | 50.6 |
| kit | 4 | ss | 0.5 fF, 1.5 ns | hold, GATE falling | 132.2 | 106.8 | 95.8 | -48.9 | 342.2 |
| kit | 4 | ss | 0.5 fF, 1.5 ns | hold, GATE rising | 17.2 | -3.6 | 91.5 | -152.9 | 224.6 |
| kit | 4 | ss | 508.127 fF, 1.5 ns | setup, GATE rising | no boundary | - | - | - | - |
| kit | 4 | ss | 508.127 fF, 1.5 ns | setup, GATE falling | -132.2 | -102.8 | 90.3 | -289.5 | 50.2 |
| kit | 4 | ss | 508.127 fF, 1.5 ns | hold, GATE falling | no boundary | - | - | - | - |
| kit | 4 | ss | 508.127 fF, 1.5 ns | hold, GATE rising | 17.2 | -3.6 | 91.5 | -152.9 | 224.6 |
| ours, initial sizes | 1 | tt | 0.5 fF, 0.01 ns | setup, GATE rising | 104.4 | 103.2 | 5.2 | 92.1 | 115.8 |
| ours, initial sizes | 1 | tt | 0.5 fF, 0.01 ns | setup, GATE falling | 103.4 | 104.3 | 4.6 | 97.0 | 116.3 |
| ours, initial sizes | 1 | tt | 0.5 fF, 0.01 ns | hold, GATE falling | -74.1 | -74.7 | 2.8 | -81.1 | -69.1 |
| ours, initial sizes | 1 | tt | 0.5 fF, 0.01 ns | hold, GATE rising | -59.4 | -59.2 | 3.2 | -67.0 | -54.1 |
| ours, initial sizes | 1 | tt | 152.903 fF, 0.01 ns | setup, GATE rising | 60.0 | 59.5 | 3.2 | 54.4 | 67.3 |
| ours, initial sizes | 1 | tt | 152.903 fF, 0.01 ns | setup, GATE falling | 78.7 | 79.4 | 2.8 | 74.9 | 87.2 |
| ours, initial sizes | 1 | tt | 152.903 fF, 0.01 ns | hold, GATE falling | -74.1 | -74.8 | 2.8 | -81.4 | -69.1 |
| ours, initial sizes | 1 | tt | 152.903 fF, 0.01 ns | hold, GATE rising | -59.4 | -59.2 | 3.2 | -67.0 | -54.1 |
| ours, initial sizes | 1 | tt | 0.5 fF, 1.5 ns | setup, GATE rising | 101.2 | 105.4 | 43.6 | -22.7 | 198.4 |
| ours, initial sizes | 1 | tt | 0.5 fF, 1.5 ns | setup, GATE falling | 75.3 | 75.5 | 31.7 | -0.3 | 155.3 |
| ours, initial sizes | 1 | tt | 0.5 fF, 1.5 ns | hold, GATE falling | -10.3 | -14.7 | 44.9 | -104.8 | 121.5 |
| ours, initial sizes | 1 | tt | 0.5 fF, 1.5 ns | hold, GATE rising | -100.9 | -104.4 | 44.5 | -197.6 | 32.7 |
| ours, initial sizes | 1 | tt | 152.903 fF, 1.5 ns | setup, GATE rising | 101.2 | 104.9 | 44.4 | -32.3 | 198.4 |
| ours, initial sizes | 1 | tt | 152.903 fF, 1.5 ns | setup, GATE falling | 12.2 | 21.2 | 40.3 | -107.3 | 104.9 |
| ours, initial sizes | 1 | tt | 152.903 fF, 1.5 ns | hold, GATE falling | -10.3 | -14.8 | 44.9 | -104.8 | 121.1 |
| ours, initial sizes | 1 | tt | 152.903 fF, 1.5 ns | hold, GATE rising | -100.9 | -104.5 | 44.4 | -197.6 | 32.7 |
| ours, initial sizes | 1 | ss | 0.5 fF, 0.01 ns | setup, GATE rising | 166.2 | failed: seeds [15] failed | - | - | - |
| ours, initial sizes | 1 | ss | 0.5 fF, 0.01 ns | setup, GATE falling | 146.6 | 146.5 | 7.2 | 135.4 | 165.0 |
| ours, initial sizes | 1 | ss | 0.5 fF, 0.01 ns | hold, GATE falling | -99.7 | failed: seeds [15] failed | - | - | - |
| ours, initial sizes | 1 | ss | 0.5 fF, 0.01 ns | hold, GATE rising | -88.8 | -88.1 | 5.6 | -102.5 | -79.4 |
| ours, initial sizes | 1 | ss | 152.903 fF, 0.01 ns | setup, GATE rising | 89.1 | 88.7 | 5.6 | 80.3 | 102.8 |
| ours, initial sizes | 1 | ss | 152.903 fF, 0.01 ns | setup, GATE falling | 108.1 | 108.9 | 5.0 | 101.4 | 122.2 |
| ours, initial sizes | 1 | ss | 152.903 fF, 0.01 ns | hold, GATE falling | -99.7 | -100.7 | 4.6 | -112.3 | -91.2 |
| ours, initial sizes | 1 | ss | 152.903 fF, 0.01 ns | hold, GATE rising | -88.8 | -88.2 | 5.6 | -102.5 | -79.4 |
| ours, initial sizes | 1 | ss | 0.5 fF, 1.5 ns | setup, GATE rising | 38.7 | 45.7 | 49.6 | -61.9 | 156.1 |
| ours, initial sizes | 1 | ss | 0.5 fF, 1.5 ns | setup, GATE falling | -5.9 | -8.6 | 39.7 | -99.5 | 98.7 |
| ours, initial sizes | 1 | ss | 0.5 fF, 1.5 ns | hold, GATE falling | 102.8 | 96.9 | 54.6 | -12.8 | 257.9 |
| ours, initial sizes | 1 | ss | 0.5 fF, 1.5 ns | hold, GATE rising | -32.5 | -37.1 | 55.2 | -152.9 | 127.5 |
| ours, initial sizes | 1 | ss | 152.903 fF, 1.5 ns | setup, GATE rising | 32.8 | 37.8 | 55.1 | -126.3 | 153.7 |
| ours, initial sizes | 1 | ss | 152.903 fF, 1.5 ns | setup, GATE falling | -97.8 | -86.6 | 48.1 | -240.6 | 13.4 |
| ours, initial sizes | 1 | ss | 152.903 fF, 1.5 ns | hold, GATE falling | 102.8 | 96.7 | 54.7 | -12.8 | 257.9 |
| ours, initial sizes | 1 | ss | 152.903 fF, 1.5 ns | hold, GATE rising | -32.5 | -37.2 | 55.2 | -152.9 | 127.5 |
| ours, initial sizes | 4 | tt | 0.5 fF, 0.01 ns | setup, GATE rising | 127.2 | 127.7 | 4.5 | 118.4 | 141.5 |
| ours, initial sizes | 4 | tt | 0.5 fF, 0.01 ns | setup, GATE falling | 137.2 | 136.2 | 3.9 | 127.5 | 143.6 |
| ours, initial sizes | 4 | tt | 0.5 fF, 0.01 ns | hold, GATE falling | -104.7 | -105.2 | 5.2 | -114.6 | -96.5 |
| ours, initial sizes | 4 | tt | 0.5 fF, 0.01 ns | hold, GATE rising | -74.7 | -74.5 | 3.7 | -84.6 | -67.1 |
| ours, initial sizes | 4 | tt | 508.127 fF, 0.01 ns | setup, GATE rising | 75.3 | 75.2 | 3.7 | 67.7 | 85.6 |
| ours, initial sizes | 4 | tt | 508.127 fF, 0.01 ns | setup, GATE falling | 115.3 | 115.1 | 3.3 | 107.7 | 121.5 |
| ours, initial sizes | 4 | tt | 508.127 fF, 0.01 ns | hold, GATE falling | -104.7 | -105.3 | 5.1 | -114.9 | -96.5 |
| ours, initial sizes | 4 | tt | 508.127 fF, 0.01 ns | hold, GATE rising | -74.7 | -74.6 | 3.7 | -84.6 | -67.1 |
| ours, initial sizes | 4 | tt | 0.5 fF, 1.5 ns | setup, GATE rising | 175.9 | 179.3 | 18.0 | 132.0 | 213.3 |
| ours, initial sizes | 4 | tt | 0.5 fF, 1.5 ns | setup, GATE falling | 145.6 | 150.8 | 13.8 | 121.0 | 178.6 |
| ours, initial sizes | 4 | tt | 0.5 fF, 1.5 ns | hold, GATE falling | -135.9 | -139.9 | 16.2 | -167.1 | -89.8 |
| ours, initial sizes | 4 | tt | 0.5 fF, 1.5 ns | hold, GATE rising | -175.6 | -178.7 | 18.0 | -212.5 | -131.2 |
| ours, initial sizes | 4 | tt | 508.127 fF, 1.5 ns | setup, GATE rising | 175.9 | 179.1 | 18.1 | 131.6 | 213.3 |
| ours, initial sizes | 4 | tt | 508.127 fF, 1.5 ns | setup, GATE falling | 136.9 | 141.5 | 15.9 | 92.5 | 167.6 |
| ours, initial sizes | 4 | tt | 508.127 fF, 1.5 ns | hold, GATE falling | -135.9 | -140.0 | 16.1 | -167.1 | -89.8 |
| ours, initial sizes | 4 | tt | 508.127 fF, 1.5 ns | hold, GATE rising | -175.6 | -178.7 | 18.0 | -212.5 | -131.2 |
| ours, initial sizes | 4 | ss | 0.5 fF, 0.01 ns | setup, GATE rising | 206.2 | 207.2 | 10.0 | 186.6 | 236.1 |
| ours, initial sizes | 4 | ss | 0.5 fF, 0.01 ns | setup, GATE falling | 197.5 | 196.2 | 6.0 | 182.0 | 207.2 |
| ours, initial sizes | 4 | ss | 0.5 fF, 0.01 ns | hold, GATE falling | -146.9 | -148.0 | 8.9 | -164.2 | -132.8 |
| ours, initial sizes | 4 | ss | 0.5 fF, 0.01 ns | hold, GATE rising | -111.2 | -111.0 | 6.7 | -129.4 | -97.8 |
| ours, initial sizes | 4 | ss | 508.127 fF, 0.01 ns | setup, GATE rising | 112.2 | 112.3 | 6.7 | 98.7 | 131.5 |
| ours, initial sizes | 4 | ss | 508.127 fF, 0.01 ns | setup, GATE falling | 165.6 | 165.0 | 5.5 | 151.9 | 175.0 |
| ours, initial sizes | 4 | ss | 508.127 fF, 0.01 ns | hold, GATE falling | -146.9 | -148.0 | 8.9 | -164.2 | -132.8 |
| ours, initial sizes | 4 | ss | 508.127 fF, 0.01 ns | hold, GATE rising | -111.2 | -111.1 | 6.7 | -129.4 | -97.8 |
| ours, initial sizes | 4 | ss | 0.5 fF, 1.5 ns | setup, GATE rising | 135.3 | 140.1 | 22.0 | 81.7 | 183.2 |
| ours, initial sizes | 4 | ss | 0.5 fF, 1.5 ns | setup, GATE falling | 84.1 | 90.1 | 17.3 | 59.0 | 128.9 |
| ours, initial sizes | 4 | ss | 0.5 fF, 1.5 ns | hold, GATE falling | -60.9 | -66.6 | 20.6 | -102.2 | -2.1 |
| ours, initial sizes | 4 | ss | 0.5 fF, 1.5 ns | hold, GATE rising | -129.4 | -133.6 | 23.2 | -179.9 | -74.0 |
| ours, initial sizes | 4 | ss | 508.127 fF, 1.5 ns | setup, GATE rising | 130.0 | 134.4 | 23.2 | 74.6 | 180.5 |
| ours, initial sizes | 4 | ss | 508.127 fF, 1.5 ns | setup, GATE falling | 64.4 | 70.5 | 20.0 | 9.4 | 102.6 |
| ours, initial sizes | 4 | ss | 508.127 fF, 1.5 ns | hold, GATE falling | -60.9 | -66.9 | 20.6 | -102.2 | -2.1 |
| ours, initial sizes | 4 | ss | 508.127 fF, 1.5 ns | hold, GATE rising | -129.4 | -133.7 | 23.2 | -179.9 | -74.0 |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 0.01 ns | setup, GATE rising | 86.6 | 86.4 | 3.0 | 81.6 | 93.0 |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 0.01 ns | setup, GATE falling | 78.4 | 79.2 | 3.1 | 71.1 | 84.0 |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 0.01 ns | hold, GATE falling | -46.2 | -46.6 | 2.5 | -51.8 | -42.1 |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 0.01 ns | hold, GATE rising | -43.8 | -44.0 | 2.3 | -48.7 | -38.8 |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 0.01 ns | setup, GATE rising | 44.4 | 44.4 | 2.3 | 39.4 | 49.4 |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 0.01 ns | setup, GATE falling | 50.9 | 51.9 | 2.3 | 46.0 | 56.2 |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 0.01 ns | hold, GATE falling | -46.2 | -46.6 | 2.5 | -51.8 | -42.1 |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 0.01 ns | hold, GATE rising | -43.8 | -44.1 | 2.3 | -49.0 | -38.8 |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 1.5 ns | setup, GATE rising | 85.6 | 90.2 | 41.5 | -30.8 | 171.3 |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 1.5 ns | setup, GATE falling | 48.1 | 54.5 | 30.0 | -16.0 | 111.4 |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 1.5 ns | hold, GATE falling | 10.9 | 7.0 | 44.9 | -83.5 | 146.3 |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 1.5 ns | hold, GATE rising | -85.0 | -89.4 | 41.7 | -171.1 | 32.3 |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 1.5 ns | setup, GATE rising | 85.3 | 90.0 | 41.7 | -31.1 | 171.4 |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 1.5 ns | setup, GATE falling | -10.0 | -0.9 | 37.2 | -73.3 | 84.0 |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 1.5 ns | hold, GATE falling | 10.9 | 7.0 | 44.9 | -83.5 | 146.3 |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 1.5 ns | hold, GATE rising | -85.0 | -89.5 | 41.7 | -171.1 | 31.9 |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 0.01 ns | setup, GATE rising | 137.5 | 137.7 | 7.2 | 127.5 | 156.2 |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 0.01 ns | setup, GATE falling | 107.5 | 108.7 | 5.0 | 94.6 | 116.3 |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 0.01 ns | hold, GATE falling | -59.1 | -60.4 | 4.2 | -70.2 | -52.9 |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 0.01 ns | hold, GATE rising | -66.2 | -66.2 | 3.3 | -73.0 | -58.9 |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 0.01 ns | setup, GATE rising | 66.6 | 66.8 | 3.3 | 59.5 | 74.2 |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 0.01 ns | setup, GATE falling | 66.6 | 68.1 | 4.0 | 58.9 | 76.2 |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 0.01 ns | hold, GATE falling | -59.1 | -60.4 | 4.2 | -70.2 | -52.9 |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 0.01 ns | hold, GATE rising | -66.2 | -66.3 | 3.3 | -73.3 | -58.9 |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 1.5 ns | setup, GATE rising | 14.7 | 21.0 | 47.4 | -104.8 | 117.1 |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 1.5 ns | setup, GATE falling | -45.3 | -39.3 | 37.4 | -127.1 | 29.4 |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 1.5 ns | hold, GATE falling | 131.9 | 126.4 | 54.9 | 15.9 | 293.2 |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 1.5 ns | hold, GATE rising | -8.7 | -14.6 | 50.8 | -113.3 | 128.4 |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 1.5 ns | setup, GATE rising | 9.4 | 15.6 | 50.8 | -126.0 | 114.0 |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 1.5 ns | setup, GATE falling | -128.8 | -117.0 | 45.2 | -202.1 | -14.9 |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 1.5 ns | hold, GATE falling | 131.9 | 126.3 | 54.9 | 15.4 | 293.2 |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 1.5 ns | hold, GATE rising | -8.7 | -14.8 | 50.8 | -113.3 | 127.5 |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 0.01 ns | setup, GATE rising | 106.6 | 106.9 | 2.2 | 104.5 | 113.6 |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 0.01 ns | setup, GATE falling | 103.4 | 103.5 | 3.0 | 98.2 | 111.9 |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 0.01 ns | hold, GATE falling | -70.9 | -71.5 | 2.5 | -75.9 | -66.0 |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 0.01 ns | hold, GATE rising | -57.5 | -57.0 | 2.5 | -63.1 | -53.4 |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 0.01 ns | setup, GATE rising | 58.1 | 57.9 | 2.3 | 53.7 | 63.4 |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 0.01 ns | setup, GATE falling | 80.6 | 80.6 | 2.5 | 75.9 | 87.9 |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 0.01 ns | hold, GATE falling | -70.9 | -71.8 | 2.5 | -76.2 | -66.2 |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 0.01 ns | hold, GATE rising | -57.5 | -57.0 | 2.5 | -63.1 | -53.4 |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 1.5 ns | setup, GATE rising | 159.4 | 163.0 | 14.6 | 124.7 | 188.4 |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 1.5 ns | setup, GATE falling | 113.4 | 120.2 | 12.1 | 94.5 | 144.6 |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 1.5 ns | hold, GATE falling | -104.7 | -108.6 | 16.7 | -136.3 | -61.6 |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 1.5 ns | hold, GATE rising | -158.8 | -162.4 | 14.6 | -187.8 | -124.0 |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 1.5 ns | setup, GATE rising | 159.1 | 162.8 | 14.6 | 124.3 | 188.5 |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 1.5 ns | setup, GATE falling | 105.3 | 109.8 | 16.1 | 67.5 | 137.0 |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 1.5 ns | hold, GATE falling | -104.7 | -108.6 | 16.7 | -136.3 | -61.6 |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 1.5 ns | hold, GATE rising | -158.8 | -162.4 | 14.6 | -187.8 | -124.0 |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 0.01 ns | setup, GATE rising | 170.0 | 170.6 | 5.3 | 163.8 | 186.1 |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 0.01 ns | setup, GATE falling | 148.1 | 147.6 | 4.7 | 139.3 | 160.1 |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 0.01 ns | hold, GATE falling | -97.5 | -98.8 | 4.8 | -106.3 | -88.1 |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 0.01 ns | hold, GATE rising | -82.2 | -81.8 | 3.9 | -92.1 | -75.2 |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 0.01 ns | setup, GATE rising | 83.4 | 82.9 | 4.0 | 76.4 | 93.4 |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 0.01 ns | setup, GATE falling | 114.1 | 114.0 | 4.5 | 106.2 | 125.8 |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 0.01 ns | hold, GATE falling | -97.5 | -98.8 | 4.8 | -106.3 | -88.1 |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 0.01 ns | hold, GATE rising | -82.2 | -81.8 | 3.9 | -92.4 | -75.2 |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 1.5 ns | setup, GATE rising | 108.4 | 113.8 | 17.4 | 68.9 | 145.8 |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 1.5 ns | setup, GATE falling | 36.6 | 45.9 | 15.9 | 6.7 | 80.5 |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 1.5 ns | hold, GATE falling | -18.4 | -24.0 | 21.2 | -61.1 | 35.6 |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 1.5 ns | hold, GATE rising | -103.1 | -108.0 | 18.2 | -140.5 | -61.4 |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 1.5 ns | setup, GATE rising | 103.4 | 108.7 | 18.2 | 62.1 | 141.2 |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 1.5 ns | setup, GATE falling | 20.9 | 26.9 | 19.9 | -24.3 | 61.8 |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 1.5 ns | hold, GATE falling | -18.4 | -24.1 | 21.2 | -61.1 | 35.6 |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 1.5 ns | hold, GATE rising | -103.1 | -108.0 | 18.2 | -140.5 | -61.4 |

## GCLK pulse over the CLK high phase with GATE high, under mismatch

| cell | X | corner | load, CLK slew | mean | sigma | least over the seeds | its seed | seeds under 1.0 |
|---|---|---|---|---|---|---|---|---|
| kit | 1 | tt | 0.5 fF, 0.01 ns | 1.0007 | 0.0012 | 0.9988 | 34 | 1, 2, 3, 4, 5, 9, 10, 11, 21, 23, 25, 28, 34 |
| kit | 1 | tt | 152.903 fF, 0.01 ns | 0.8769 | 0.0086 | 0.8553 | 21 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40 |
| kit | 1 | tt | 0.5 fF, 1.5 ns | 1.0624 | 0.0169 | 1.0293 | 25 | none |
| kit | 1 | tt | 152.903 fF, 1.5 ns | 0.9432 | 0.0198 | 0.9098 | 21 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40 |
| kit | 1 | ss | 0.5 fF, 0.01 ns | 0.9971 | 0.0025 | 0.9925 | 2 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 15, 16, 17, 18, 21, 22, 23, 24, 25, 26, 27, 28, 31, 32, 33, 34, 35, 36, 37, 39, 40 |
| kit | 1 | ss | 152.903 fF, 0.01 ns | 0.8345 | 0.0159 | 0.7958 | 21 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40 |
| kit | 1 | ss | 0.5 fF, 1.5 ns | 1.0420 | 0.0188 | 1.0051 | 25 | none |
| kit | 1 | ss | 152.903 fF, 1.5 ns | 0.8827 | 0.0265 | 0.8304 | 21 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40 |
| kit | 4 | tt | 0.5 fF, 0.01 ns | 1.0024 | 0.0009 | 1.0004 | 40 | none |
| kit | 4 | tt | 508.127 fF, 0.01 ns | 0.9007 | 0.0034 | 0.8932 | 29 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40 |
| kit | 4 | tt | 0.5 fF, 1.5 ns | 1.0621 | 0.0094 | 1.0415 | 14 | none |
| kit | 4 | tt | 508.127 fF, 1.5 ns | 0.9655 | 0.0100 | 0.9435 | 14 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40 |
| kit | 4 | ss | 0.5 fF, 0.01 ns | 0.9993 | 0.0016 | 0.9954 | 40 | 1, 3, 4, 5, 6, 8, 9, 11, 12, 14, 15, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 29, 30, 32, 33, 36, 40 |
| kit | 4 | ss | 508.127 fF, 0.01 ns | 0.8665 | 0.0062 | 0.8534 | 29 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40 |
| kit | 4 | ss | 0.5 fF, 1.5 ns | 1.0530 | 0.0104 | 1.0299 | 14 | none |
| kit | 4 | ss | 508.127 fF, 1.5 ns | 0.9230 | 0.0122 | 0.8966 | 14 | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40 |
| ours, initial sizes | 1 | tt | 0.5 fF, 0.01 ns | 1.0027 | 0.0006 | 1.0013 | 15 | none |
| ours, initial sizes | 1 | tt | 152.903 fF, 0.01 ns | 1.0741 | 0.0138 | 1.0503 | 22 | none |
| ours, initial sizes | 1 | tt | 0.5 fF, 1.5 ns | 1.0563 | 0.0103 | 1.0388 | 15 | none |
| ours, initial sizes | 1 | tt | 152.903 fF, 1.5 ns | 1.1249 | 0.0189 | 1.0891 | 15 | none |
| ours, initial sizes | 1 | ss | 0.5 fF, 0.01 ns | 1.0024 | 0.0012 | 0.9996 | 15 | 15 |
| ours, initial sizes | 1 | ss | 152.903 fF, 0.01 ns | 1.1470 | 0.0311 | 1.0952 | 22 | none |
| ours, initial sizes | 1 | ss | 0.5 fF, 1.5 ns | 1.0461 | 0.0115 | 1.0261 | 15 | none |
| ours, initial sizes | 1 | ss | 152.903 fF, 1.5 ns | 1.1862 | 0.0355 | 1.1243 | 15 | none |
| ours, initial sizes | 4 | tt | 0.5 fF, 0.01 ns | 1.0026 | 0.0003 | 1.0020 | 20 | none |
| ours, initial sizes | 4 | tt | 508.127 fF, 0.01 ns | 1.0624 | 0.0058 | 1.0477 | 36 | none |
| ours, initial sizes | 4 | tt | 0.5 fF, 1.5 ns | 1.0577 | 0.0057 | 1.0475 | 35 | none |
| ours, initial sizes | 4 | tt | 508.127 fF, 1.5 ns | 1.1143 | 0.0086 | 1.0953 | 35 | none |
| ours, initial sizes | 4 | ss | 0.5 fF, 0.01 ns | 1.0023 | 0.0005 | 1.0012 | 20 | none |
| ours, initial sizes | 4 | ss | 508.127 fF, 0.01 ns | 1.1230 | 0.0129 | 1.0913 | 36 | none |
| ours, initial sizes | 4 | ss | 0.5 fF, 1.5 ns | 1.0477 | 0.0063 | 1.0363 | 35 | none |
| ours, initial sizes | 4 | ss | 508.127 fF, 1.5 ns | 1.1634 | 0.0151 | 1.1317 | 35 | none |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 0.01 ns | 1.0028 | 0.0005 | 1.0018 | 37 | none |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 0.01 ns | 1.0759 | 0.0116 | 1.0478 | 37 | none |
| ours, input2 (chosen) | 1 | tt | 0.5 fF, 1.5 ns | 1.0584 | 0.0092 | 1.0388 | 21 | none |
| ours, input2 (chosen) | 1 | tt | 152.903 fF, 1.5 ns | 1.1285 | 0.0150 | 1.0946 | 37 | none |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 0.01 ns | 1.0026 | 0.0009 | 1.0007 | 3 | none |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 0.01 ns | 1.1508 | 0.0261 | 1.0902 | 37 | none |
| ours, input2 (chosen) | 1 | ss | 0.5 fF, 1.5 ns | 1.0484 | 0.0102 | 1.0268 | 21 | none |
| ours, input2 (chosen) | 1 | ss | 152.903 fF, 1.5 ns | 1.1919 | 0.0282 | 1.1251 | 37 | none |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 0.01 ns | 1.0026 | 0.0002 | 1.0019 | 21 | none |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 0.01 ns | 1.0620 | 0.0047 | 1.0526 | 21 | none |
| ours, input2 (chosen) | 4 | tt | 0.5 fF, 1.5 ns | 1.0588 | 0.0053 | 1.0460 | 21 | none |
| ours, input2 (chosen) | 4 | tt | 508.127 fF, 1.5 ns | 1.1149 | 0.0072 | 1.0940 | 21 | none |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 0.01 ns | 1.0024 | 0.0004 | 1.0011 | 21 | none |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 0.01 ns | 1.1220 | 0.0105 | 1.1011 | 21 | none |
| ours, input2 (chosen) | 4 | ss | 0.5 fF, 1.5 ns | 1.0489 | 0.0058 | 1.0347 | 21 | none |
| ours, input2 (chosen) | 4 | ss | 508.127 fF, 1.5 ns | 1.1635 | 0.0122 | 1.1302 | 21 | none |
| ours, latch2 | 1 | tt | 0.5 fF, 0.01 ns | 1.0029 | 0.0005 | 1.0016 | 7 | none |
| ours, latch2 | 1 | tt | 0.5 fF, 1.5 ns | 1.0584 | 0.0104 | 1.0312 | 7 | none |
| ours, latch2 | 1 | ss | 0.5 fF, 0.01 ns | 1.0028 | 0.0011 | 1.0002 | 7 | none |
| ours, latch2 | 1 | ss | 0.5 fF, 1.5 ns | 1.0486 | 0.0117 | 1.0179 | 7 | none |
| ours, ckn2 | 1 | tt | 0.5 fF, 0.01 ns | 1.0026 | 0.0005 | 1.0016 | 39 | none |
| ours, ckn2 | 1 | tt | 0.5 fF, 1.5 ns | 1.0563 | 0.0092 | 1.0356 | 39 | none |
| ours, ckn2 | 1 | ss | 0.5 fF, 0.01 ns | 1.0022 | 0.0010 | 1.0006 | 39 | none |
| ours, ckn2 | 1 | ss | 0.5 fF, 1.5 ns | 1.0460 | 0.0104 | 1.0226 | 39 | none |

## Shares of the variance by stage, dlclkp_1 (ours, initial sizes), least load

| stage | tt 0.01 ns setup, GATE rising | tt 0.01 ns setup, GATE falling | tt 0.01 ns hold, GATE falling | tt 0.01 ns hold, GATE rising | tt 1.5 ns setup, GATE rising | tt 1.5 ns setup, GATE falling | tt 1.5 ns hold, GATE falling | tt 1.5 ns hold, GATE rising | ss 0.01 ns setup, GATE rising | ss 0.01 ns setup, GATE falling | ss 0.01 ns hold, GATE falling | ss 0.01 ns hold, GATE rising | ss 1.5 ns setup, GATE rising | ss 1.5 ns setup, GATE falling | ss 1.5 ns hold, GATE falling | ss 1.5 ns hold, GATE rising |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CKN | 0% | 0% | 10% | 5% | 97% | 3% | 99% | 97% | 0% | 0% | 12% | 6% | 95% | 2% | 99% | 95% |
| CKP | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 1% | 0% | 0% | 0% | 0% | 0% |
| GATE inverter | 29% | 11% | 21% | 71% | 0% | 0% | 0% | 0% | 21% | 11% | 19% | 63% | 1% | 0% | 0% | 1% |
| transmission gate | 9% | 12% | 4% | 19% | 3% | 0% | 0% | 3% | 10% | 10% | 10% | 25% | 4% | 0% | 0% | 4% |
| forward inverter | 0% | 1% | 59% | 4% | 0% | 0% | 0% | 0% | 0% | 1% | 48% | 4% | 0% | 0% | 0% | 0% |
| clocked feedback | 0% | 0% | 4% | 1% | 0% | 0% | 0% | 0% | 0% | 0% | 7% | 1% | 0% | 0% | 0% | 0% |
| enable inverter | 2% | 63% | 1% | 0% | 0% | 1% | 0% | 0% | 6% | 65% | 2% | 0% | 0% | 1% | 0% | 0% |
| NAND2, CLK input | 15% | 3% | 0% | 0% | 0% | 94% | 0% | 0% | 19% | 5% | 0% | 0% | 0% | 94% | 0% | 0% |
| NAND2, enable input | 12% | 9% | 0% | 0% | 0% | 0% | 0% | 0% | 13% | 7% | 0% | 0% | 0% | 0% | 0% | 0% |
| output inverter | 32% | 1% | 0% | 0% | 0% | 1% | 0% | 0% | 32% | 1% | 0% | 0% | 0% | 1% | 0% | 0% |

## Root sum of squares of the sensitivities against the seeds' sigma, ours, initial sizes (ps)

| corner | load, CLK slew | case | from sensitivities | 40 seeds | ratio | within 20% | sigma predicted from the seeds' offsets | RMS error of that prediction |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 fF, 0.01 ns | setup, GATE rising | 4.6 | 5.2 | 0.88 | yes | 5.3 | 1.3 |
| tt | 0.5 fF, 0.01 ns | setup, GATE falling | 4.4 | 4.6 | 0.96 | yes | 4.8 | 1.0 |
| tt | 0.5 fF, 0.01 ns | hold, GATE falling | 3.1 | 2.8 | 1.14 | yes | 2.6 | 0.3 |
| tt | 0.5 fF, 0.01 ns | hold, GATE rising | 2.6 | 3.2 | 0.82 | yes | 3.1 | 0.4 |
| tt | 152.903 fF, 0.01 ns | setup, GATE rising | 2.6 | 3.2 | 0.82 | yes | 3.1 | 0.3 |
| tt | 152.903 fF, 0.01 ns | setup, GATE falling | 2.9 | 2.8 | 1.04 | yes | 2.5 | 0.8 |
| tt | 152.903 fF, 0.01 ns | hold, GATE falling | 3.1 | 2.8 | 1.12 | yes | 2.6 | 0.4 |
| tt | 152.903 fF, 0.01 ns | hold, GATE rising | 2.6 | 3.2 | 0.83 | yes | 3.1 | 0.4 |
| tt | 0.5 fF, 1.5 ns | setup, GATE rising | 37.6 | 43.6 | 0.86 | yes | 44.3 | 1.0 |
| tt | 0.5 fF, 1.5 ns | setup, GATE falling | 32.4 | 31.7 | 1.02 | yes | 33.2 | 13.6 |
| tt | 0.5 fF, 1.5 ns | hold, GATE falling | 39.5 | 44.9 | 0.88 | yes | 45.0 | 1.4 |
| tt | 0.5 fF, 1.5 ns | hold, GATE rising | 37.7 | 44.5 | 0.85 | yes | 44.4 | 1.4 |
| tt | 152.903 fF, 1.5 ns | setup, GATE rising | 37.7 | 44.4 | 0.85 | yes | 44.4 | 1.3 |
| tt | 152.903 fF, 1.5 ns | setup, GATE falling | 36.5 | 40.3 | 0.91 | yes | 40.7 | 10.6 |
| tt | 152.903 fF, 1.5 ns | hold, GATE falling | 39.5 | 44.9 | 0.88 | yes | 45.0 | 1.3 |
| tt | 152.903 fF, 1.5 ns | hold, GATE rising | 37.7 | 44.4 | 0.85 | yes | 44.4 | 1.3 |
| ss | 0.5 fF, 0.01 ns | setup, GATE rising | 9.3 | failed: seeds [15] failed | - | no | - | - |
| ss | 0.5 fF, 0.01 ns | setup, GATE falling | 6.6 | 7.2 | 0.93 | yes | 7.2 | 0.3 |
| ss | 0.5 fF, 0.01 ns | hold, GATE falling | 4.9 | failed: seeds [15] failed | - | no | - | - |
| ss | 0.5 fF, 0.01 ns | hold, GATE rising | 4.8 | 5.6 | 0.85 | yes | 5.6 | 0.4 |
| ss | 152.903 fF, 0.01 ns | setup, GATE rising | 4.8 | 5.6 | 0.85 | yes | 5.6 | 0.5 |
| ss | 152.903 fF, 0.01 ns | setup, GATE falling | 5.7 | 5.0 | 1.14 | yes | 5.2 | 1.3 |
| ss | 152.903 fF, 0.01 ns | hold, GATE falling | 4.9 | 4.6 | 1.08 | yes | 4.3 | 0.8 |
| ss | 152.903 fF, 0.01 ns | hold, GATE rising | 4.8 | 5.6 | 0.85 | yes | 5.6 | 0.4 |
| ss | 0.5 fF, 1.5 ns | setup, GATE rising | 44.2 | 49.6 | 0.89 | yes | 52.3 | 6.4 |
| ss | 0.5 fF, 1.5 ns | setup, GATE falling | 40.5 | 39.7 | 1.02 | yes | 41.3 | 12.8 |
| ss | 0.5 fF, 1.5 ns | hold, GATE falling | 48.2 | 54.6 | 0.88 | yes | 54.9 | 1.3 |
| ss | 0.5 fF, 1.5 ns | hold, GATE rising | 46.5 | 55.2 | 0.84 | yes | 55.3 | 1.5 |
| ss | 152.903 fF, 1.5 ns | setup, GATE rising | 46.5 | 55.1 | 0.84 | yes | 55.2 | 1.3 |
| ss | 152.903 fF, 1.5 ns | setup, GATE falling | 43.1 | 48.1 | 0.89 | yes | 47.4 | 13.3 |
| ss | 152.903 fF, 1.5 ns | hold, GATE falling | 48.2 | 54.7 | 0.88 | yes | 54.9 | 1.2 |
| ss | 152.903 fF, 1.5 ns | hold, GATE rising | 46.5 | 55.2 | 0.84 | yes | 55.3 | 1.5 |

## Shares of the variance by stage, dlclkp_1 (ours, input2 (chosen)), least load

| stage | tt 0.01 ns setup, GATE rising | tt 0.01 ns setup, GATE falling | tt 0.01 ns hold, GATE falling | tt 0.01 ns hold, GATE rising | tt 1.5 ns setup, GATE rising | tt 1.5 ns setup, GATE falling | tt 1.5 ns hold, GATE falling | tt 1.5 ns hold, GATE rising | ss 0.01 ns setup, GATE rising | ss 0.01 ns setup, GATE falling | ss 0.01 ns hold, GATE falling | ss 0.01 ns hold, GATE rising | ss 1.5 ns setup, GATE rising | ss 1.5 ns setup, GATE falling | ss 1.5 ns hold, GATE falling | ss 1.5 ns hold, GATE rising |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CKN | 0% | 0% | 21% | 13% | 97% | 2% | 99% | 97% | 0% | 0% | 57% | 10% | 95% | 3% | 99% | 96% |
| CKP | 0% | 0% | 1% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 0% |
| GATE inverter | 10% | 3% | 10% | 41% | 0% | 0% | 0% | 0% | 6% | 3% | 0% | 30% | 0% | 0% | 0% | 0% |
| transmission gate | 11% | 17% | 9% | 39% | 3% | 0% | 0% | 3% | 11% | 14% | 1% | 54% | 4% | 0% | 0% | 4% |
| forward inverter | 0% | 1% | 48% | 7% | 0% | 0% | 0% | 0% | 0% | 1% | 41% | 4% | 0% | 0% | 0% | 0% |
| clocked feedback | 0% | 0% | 8% | 1% | 0% | 0% | 0% | 0% | 0% | 0% | 0% | 1% | 0% | 0% | 0% | 0% |
| enable inverter | 4% | 64% | 2% | 0% | 0% | 0% | 0% | 0% | 3% | 59% | 0% | 0% | 0% | 1% | 0% | 0% |
| NAND2, CLK input | 19% | 5% | 0% | 0% | 0% | 96% | 0% | 0% | 19% | 10% | 0% | 0% | 0% | 95% | 0% | 0% |
| NAND2, enable input | 17% | 9% | 0% | 0% | 0% | 0% | 0% | 0% | 16% | 11% | 0% | 0% | 0% | 0% | 0% | 0% |
| output inverter | 40% | 2% | 0% | 0% | 0% | 1% | 0% | 0% | 45% | 1% | 0% | 0% | 0% | 1% | 0% | 0% |

## Root sum of squares of the sensitivities against the seeds' sigma, ours, input2 (chosen) (ps)

| corner | load, CLK slew | case | from sensitivities | 40 seeds | ratio | within 20% | sigma predicted from the seeds' offsets | RMS error of that prediction |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 fF, 0.01 ns | setup, GATE rising | 3.5 | 3.0 | 1.15 | yes | 2.9 | 0.4 |
| tt | 0.5 fF, 0.01 ns | setup, GATE falling | 3.1 | 3.1 | 1.02 | yes | 3.1 | 0.2 |
| tt | 0.5 fF, 0.01 ns | hold, GATE falling | 2.4 | 2.5 | 0.97 | yes | 2.7 | 0.4 |
| tt | 0.5 fF, 0.01 ns | hold, GATE rising | 2.1 | 2.3 | 0.94 | yes | 2.4 | 0.3 |
| tt | 152.903 fF, 0.01 ns | setup, GATE rising | 2.1 | 2.3 | 0.93 | yes | 2.3 | 0.2 |
| tt | 152.903 fF, 0.01 ns | setup, GATE falling | 2.9 | 2.3 | 1.25 | no | 2.8 | 1.2 |
| tt | 152.903 fF, 0.01 ns | hold, GATE falling | 2.4 | 2.5 | 0.98 | yes | 2.7 | 0.4 |
| tt | 152.903 fF, 0.01 ns | hold, GATE rising | 2.1 | 2.3 | 0.93 | yes | 2.4 | 0.3 |
| tt | 0.5 fF, 1.5 ns | setup, GATE rising | 37.6 | 41.5 | 0.91 | yes | 41.5 | 1.2 |
| tt | 0.5 fF, 1.5 ns | setup, GATE falling | 32.6 | 30.0 | 1.08 | yes | 31.5 | 10.4 |
| tt | 0.5 fF, 1.5 ns | hold, GATE falling | 39.3 | 44.9 | 0.88 | yes | 44.9 | 1.5 |
| tt | 0.5 fF, 1.5 ns | hold, GATE rising | 37.7 | 41.7 | 0.91 | yes | 41.7 | 1.3 |
| tt | 152.903 fF, 1.5 ns | setup, GATE rising | 37.7 | 41.7 | 0.91 | yes | 41.7 | 1.1 |
| tt | 152.903 fF, 1.5 ns | setup, GATE falling | 37.5 | 37.2 | 1.01 | yes | 42.8 | 12.4 |
| tt | 152.903 fF, 1.5 ns | hold, GATE falling | 39.3 | 44.9 | 0.88 | yes | 44.9 | 1.5 |
| tt | 152.903 fF, 1.5 ns | hold, GATE rising | 37.7 | 41.7 | 0.91 | yes | 41.7 | 1.2 |
| ss | 0.5 fF, 0.01 ns | setup, GATE rising | 7.6 | 7.2 | 1.05 | yes | 6.4 | 1.8 |
| ss | 0.5 fF, 0.01 ns | setup, GATE falling | 5.2 | 5.0 | 1.03 | yes | 4.9 | 0.3 |
| ss | 0.5 fF, 0.01 ns | hold, GATE falling | 4.0 | 4.2 | 0.95 | yes | 4.4 | 2.1 |
| ss | 0.5 fF, 0.01 ns | hold, GATE rising | 2.7 | 3.3 | 0.82 | yes | 3.0 | 0.5 |
| ss | 152.903 fF, 0.01 ns | setup, GATE rising | 2.7 | 3.3 | 0.81 | yes | 2.9 | 0.6 |
| ss | 152.903 fF, 0.01 ns | setup, GATE falling | 2.9 | 4.0 | 0.74 | no | 3.1 | 1.8 |
| ss | 152.903 fF, 0.01 ns | hold, GATE falling | 4.0 | 4.2 | 0.95 | yes | 4.4 | 2.1 |
| ss | 152.903 fF, 0.01 ns | hold, GATE rising | 2.7 | 3.3 | 0.82 | yes | 3.0 | 0.5 |
| ss | 0.5 fF, 1.5 ns | setup, GATE rising | 44.2 | 47.4 | 0.93 | yes | 48.1 | 1.5 |
| ss | 0.5 fF, 1.5 ns | setup, GATE falling | 40.2 | 37.4 | 1.08 | yes | 39.1 | 9.6 |
| ss | 0.5 fF, 1.5 ns | hold, GATE falling | 47.9 | 54.9 | 0.87 | yes | 55.0 | 1.2 |
| ss | 0.5 fF, 1.5 ns | hold, GATE rising | 46.4 | 50.8 | 0.91 | yes | 50.9 | 1.7 |
| ss | 152.903 fF, 1.5 ns | setup, GATE rising | 46.4 | 50.8 | 0.91 | yes | 50.9 | 1.3 |
| ss | 152.903 fF, 1.5 ns | setup, GATE falling | 44.6 | 45.2 | 0.99 | yes | 51.2 | 14.5 |
| ss | 152.903 fF, 1.5 ns | hold, GATE falling | 47.9 | 54.9 | 0.87 | yes | 55.0 | 1.2 |
| ss | 152.903 fF, 1.5 ns | hold, GATE rising | 46.4 | 50.8 | 0.91 | yes | 51.0 | 1.4 |

## Threshold offsets of dlclkp_1 (ours, initial sizes) in the seeds (mV)

| device | stage | W x L (um) | sigma of the kit's models | sigma of 40 seeds, tt | sigma of 40 seeds, ss |
|---|---|---|---|---|---|
| MNC0 | CKN | 0.65 x 0.15 | 32.2 | 36.8 | 36.8 |
| MPC0 | CKN | 1.30 x 0.15 | 12.5 | 10.4 | 10.4 |
| MNCP0 | CKP | 0.65 x 0.15 | 32.2 | 29.1 | 29.1 |
| MPCP0 | CKP | 1.30 x 0.15 | 12.5 | 10.9 | 10.9 |
| MNG0 | GATE inverter | 0.65 x 0.15 | 32.2 | 42.1 | 42.1 |
| MPG0 | GATE inverter | 1.30 x 0.15 | 12.5 | 11.2 | 11.2 |
| MNT0 | transmission gate | 0.65 x 0.15 | 32.2 | 32.5 | 32.5 |
| MPT0 | transmission gate | 1.30 x 0.15 | 12.5 | 13.9 | 13.9 |
| MNF0 | forward inverter | 0.65 x 0.15 | 32.2 | 28.4 | 28.4 |
| MPF0 | forward inverter | 1.30 x 0.15 | 12.5 | 13.2 | 13.2 |
| MNK1 | clocked feedback | 0.42 x 0.18 | 44.3 | 49.5 | 49.5 |
| MNK0 | clocked feedback | 0.42 x 0.18 | 44.3 | 43.0 | 43.0 |
| MPK1 | clocked feedback | 0.42 x 0.18 | 20.0 | 21.5 | 21.5 |
| MPK0 | clocked feedback | 0.42 x 0.18 | 20.0 | 17.7 | 17.7 |
| MNE0 | enable inverter | 0.65 x 0.15 | 32.2 | 37.4 | 37.4 |
| MPE0 | enable inverter | 1.30 x 0.15 | 12.5 | 10.8 | 10.8 |
| MNA0 | NAND2, CLK input | 0.65 x 0.15 | 32.2 | 31.8 | 31.8 |
| MNB0 | NAND2, enable input | 0.65 x 0.15 | 32.2 | 29.3 | 29.3 |
| MPA0 | NAND2, CLK input | 1.30 x 0.15 | 12.5 | 12.0 | 12.0 |
| MPB0 | NAND2, enable input | 0.42 x 0.15 | 21.9 | 26.0 | 26.0 |
| MNO0 | output inverter | 0.42 x 0.15 | 55.4 | 57.5 | 57.5 |
| MPO0 | output inverter | 1.30 x 0.15 | 12.5 | 12.1 | 12.1 |
| MPO1 | output inverter | 1.30 x 0.15 | 12.5 | 11.0 | 11.0 |

## Trade of the sizes, dlclkp_1 at the least load (sigma in ps, the greater of the two edges)

| cell | fingers | sigma tt setup, 0.01 ns | sigma tt hold, 0.01 ns | sigma tt setup, 1.5 ns | sigma tt hold, 1.5 ns | sigma ss setup, 0.01 ns | sigma ss hold, 0.01 ns | sigma ss setup, 1.5 ns | sigma ss hold, 1.5 ns | setup ss, GATE rising | setup ss, GATE falling | C(CLK) tt (fF) | FO3 rise tt | FO3 fall tt | energy, GATE high (fJ) | energy, GATE low (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit | sky130_fd_sc_hd__dlclkp_1 | 9.7 | 7.9 | 64.3 | 66.2 | 24.4 | 16.1 | 77.8 | 80.4 | 231.6 | 295.6 | 4.65 | 193.5 | 154.0 | 71.4 | 26.2 |
| ours, initial sizes | initial | 5.2 | 3.2 | 43.6 | 44.9 | failed: setup, GATE rising: seeds [15] failed | failed: hold, GATE falling: seeds [15] failed | 49.6 | 55.2 | 166.2 | 146.6 | 4.75 | 112.8 | 126.4 | 69.4 | 28.6 |
| ours, input2 (chosen) | input 2 | 3.1 | 2.5 | 41.5 | 44.9 | 7.2 | 4.2 | 47.4 | 54.9 | 137.5 | 107.5 | 4.75 | 112.8 | 126.4 | 69.4 | 28.6 |
| ours, latch2 | input 2, pass 2 | 3.5 | 1.9 | 40.3 | 45.8 | 9.3 | 3.6 | 45.3 | 55.5 | 132.5 | 103.8 | 4.75 | 112.2 | 126.2 | 74.2 | 34.6 |
| ours, ckn2 | phase_n 2x | 4.2 | 2.8 | 28.6 | 28.5 | 9.9 | 4.7 | 33.5 | 34.9 | 166.2 | 148.4 | 5.73 | 123.6 | 131.6 | 70.3 | 29.6 |
