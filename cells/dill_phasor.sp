* dill-phasor analog top: the six leaf blocks and the wires between them
.subckt dill_phasor VDD VSS CKP CKN RSTB SCLK RANGE D7 D6 D5 D4 D3 D2 D1 D0 ROT SGI SGQ OP ON
xbias RANGE VB VSW VBN VDD VSS bias
xsff SCLK D7 D6 D5 D4 D3 D2 D1 D0 ROT SGI SGQ DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0
+ DSB7 DSB6 DSB5 DSB4 DSB3 DSB2 DSB1 DSB0 ROTL ROTLB SGIL SGILB SGQL SGQLB VSW VDD VSS sample_ff
xlo CKP CKN RSTB ROTL ROTLB SGIL SGILB SGQL SGQLB VBN LOIP LOIN LOQP LOQN VDD VSS lo_gen
xdac VB DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0 DSB7 DSB6 DSB5 DSB4 DSB3 DSB2 DSB1 DSB0 IC IS VSS dac_array
xquad IC IS LOIP LOIN LOQP LOQN XP XN VDD VSS quad
xlim XP XN VBN OP ON VDD VSS limiter
* select lines, 300 um: 30 fF
xwrot ROTL VSS cparasitic c=30f
xwrotb ROTLB VSS cparasitic c=30f
xwsgi SGIL VSS cparasitic c=30f
xwsgib SGILB VSS cparasitic c=30f
xwsgq SGQL VSS cparasitic c=30f
xwsgqb SGQLB VSS cparasitic c=30f
* DS/DSB to the array edge, 40 um: 5 fF
xwds7 DS7 VSS cparasitic c=5f
xwds6 DS6 VSS cparasitic c=5f
xwds5 DS5 VSS cparasitic c=5f
xwds4 DS4 VSS cparasitic c=5f
xwds3 DS3 VSS cparasitic c=5f
xwds2 DS2 VSS cparasitic c=5f
xwds1 DS1 VSS cparasitic c=5f
xwds0 DS0 VSS cparasitic c=5f
xwdsb7 DSB7 VSS cparasitic c=5f
xwdsb6 DSB6 VSS cparasitic c=5f
xwdsb5 DSB5 VSS cparasitic c=5f
xwdsb4 DSB4 VSS cparasitic c=5f
xwdsb3 DSB3 VSS cparasitic c=5f
xwdsb2 DSB2 VSS cparasitic c=5f
xwdsb1 DSB1 VSS cparasitic c=5f
xwdsb0 DSB0 VSS cparasitic c=5f
.ends dill_phasor
