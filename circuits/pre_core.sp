* ---------------------------------------------------------------------------
* pre_core.sp   preamplifier core, gain 100, the drawn block
* ---------------------------------------------------------------------------
* C1 = 300 units from in to x, C2 = 3 units from pre_out to x, Cinj = 1 unit
* from inj to in. C2's bottom plate (MINUS, substrate side) faces x and
* Cinj's faces inj, so their parasitics load nodes that do not disturb the
* step. C1's bottom plates face in: its 300 top-plate resistors, 5460 S in
* all, on a node held by 7.7e-12 S at slow_cold leave that row below double
* precision, and the operating point does not converge. Node x is held about
* a hundred times harder. The C1 and C2 lines are typed out by
* tools/cap_array.py.

* The OTA output is its own port (ota), tied to pre_out one level up, so that
* the loop can be opened for the phase-margin testbench. Node x is a port
* because the gate-current return sits outside the drawn core.

.subckt pre_core vdd vss in inj x pre_out ota vref vcb ib

xota  vdd vss vref x ota ib pre_ota
xprs  vdd vss x pre_out vcb prs

* feedback capacitor, 750 fF
* generated c2 begin: 3 units by tools/cap_array.py
xc2_1    pre_out x cap_cmim w=12.9u l=12.9u
xc2_2    pre_out x cap_cmim w=12.9u l=12.9u
xc2_3    pre_out x cap_cmim w=12.9u l=12.9u
* generated c2 end

* injection capacitor, 250 fF
xcinj in inj cap_cmim w=12.9u l=12.9u

* input capacitor, 75 pF
* generated c1 begin: 300 units by tools/cap_array.py
xc1_1    x in cap_cmim w=12.9u l=12.9u
xc1_2    x in cap_cmim w=12.9u l=12.9u
xc1_3    x in cap_cmim w=12.9u l=12.9u
xc1_4    x in cap_cmim w=12.9u l=12.9u
xc1_5    x in cap_cmim w=12.9u l=12.9u
xc1_6    x in cap_cmim w=12.9u l=12.9u
xc1_7    x in cap_cmim w=12.9u l=12.9u
xc1_8    x in cap_cmim w=12.9u l=12.9u
xc1_9    x in cap_cmim w=12.9u l=12.9u
xc1_10   x in cap_cmim w=12.9u l=12.9u
xc1_11   x in cap_cmim w=12.9u l=12.9u
xc1_12   x in cap_cmim w=12.9u l=12.9u
xc1_13   x in cap_cmim w=12.9u l=12.9u
xc1_14   x in cap_cmim w=12.9u l=12.9u
xc1_15   x in cap_cmim w=12.9u l=12.9u
xc1_16   x in cap_cmim w=12.9u l=12.9u
xc1_17   x in cap_cmim w=12.9u l=12.9u
xc1_18   x in cap_cmim w=12.9u l=12.9u
xc1_19   x in cap_cmim w=12.9u l=12.9u
xc1_20   x in cap_cmim w=12.9u l=12.9u
xc1_21   x in cap_cmim w=12.9u l=12.9u
xc1_22   x in cap_cmim w=12.9u l=12.9u
xc1_23   x in cap_cmim w=12.9u l=12.9u
xc1_24   x in cap_cmim w=12.9u l=12.9u
xc1_25   x in cap_cmim w=12.9u l=12.9u
xc1_26   x in cap_cmim w=12.9u l=12.9u
xc1_27   x in cap_cmim w=12.9u l=12.9u
xc1_28   x in cap_cmim w=12.9u l=12.9u
xc1_29   x in cap_cmim w=12.9u l=12.9u
xc1_30   x in cap_cmim w=12.9u l=12.9u
xc1_31   x in cap_cmim w=12.9u l=12.9u
xc1_32   x in cap_cmim w=12.9u l=12.9u
xc1_33   x in cap_cmim w=12.9u l=12.9u
xc1_34   x in cap_cmim w=12.9u l=12.9u
xc1_35   x in cap_cmim w=12.9u l=12.9u
xc1_36   x in cap_cmim w=12.9u l=12.9u
xc1_37   x in cap_cmim w=12.9u l=12.9u
xc1_38   x in cap_cmim w=12.9u l=12.9u
xc1_39   x in cap_cmim w=12.9u l=12.9u
xc1_40   x in cap_cmim w=12.9u l=12.9u
xc1_41   x in cap_cmim w=12.9u l=12.9u
xc1_42   x in cap_cmim w=12.9u l=12.9u
xc1_43   x in cap_cmim w=12.9u l=12.9u
xc1_44   x in cap_cmim w=12.9u l=12.9u
xc1_45   x in cap_cmim w=12.9u l=12.9u
xc1_46   x in cap_cmim w=12.9u l=12.9u
xc1_47   x in cap_cmim w=12.9u l=12.9u
xc1_48   x in cap_cmim w=12.9u l=12.9u
xc1_49   x in cap_cmim w=12.9u l=12.9u
xc1_50   x in cap_cmim w=12.9u l=12.9u
xc1_51   x in cap_cmim w=12.9u l=12.9u
xc1_52   x in cap_cmim w=12.9u l=12.9u
xc1_53   x in cap_cmim w=12.9u l=12.9u
xc1_54   x in cap_cmim w=12.9u l=12.9u
xc1_55   x in cap_cmim w=12.9u l=12.9u
xc1_56   x in cap_cmim w=12.9u l=12.9u
xc1_57   x in cap_cmim w=12.9u l=12.9u
xc1_58   x in cap_cmim w=12.9u l=12.9u
xc1_59   x in cap_cmim w=12.9u l=12.9u
xc1_60   x in cap_cmim w=12.9u l=12.9u
xc1_61   x in cap_cmim w=12.9u l=12.9u
xc1_62   x in cap_cmim w=12.9u l=12.9u
xc1_63   x in cap_cmim w=12.9u l=12.9u
xc1_64   x in cap_cmim w=12.9u l=12.9u
xc1_65   x in cap_cmim w=12.9u l=12.9u
xc1_66   x in cap_cmim w=12.9u l=12.9u
xc1_67   x in cap_cmim w=12.9u l=12.9u
xc1_68   x in cap_cmim w=12.9u l=12.9u
xc1_69   x in cap_cmim w=12.9u l=12.9u
xc1_70   x in cap_cmim w=12.9u l=12.9u
xc1_71   x in cap_cmim w=12.9u l=12.9u
xc1_72   x in cap_cmim w=12.9u l=12.9u
xc1_73   x in cap_cmim w=12.9u l=12.9u
xc1_74   x in cap_cmim w=12.9u l=12.9u
xc1_75   x in cap_cmim w=12.9u l=12.9u
xc1_76   x in cap_cmim w=12.9u l=12.9u
xc1_77   x in cap_cmim w=12.9u l=12.9u
xc1_78   x in cap_cmim w=12.9u l=12.9u
xc1_79   x in cap_cmim w=12.9u l=12.9u
xc1_80   x in cap_cmim w=12.9u l=12.9u
xc1_81   x in cap_cmim w=12.9u l=12.9u
xc1_82   x in cap_cmim w=12.9u l=12.9u
xc1_83   x in cap_cmim w=12.9u l=12.9u
xc1_84   x in cap_cmim w=12.9u l=12.9u
xc1_85   x in cap_cmim w=12.9u l=12.9u
xc1_86   x in cap_cmim w=12.9u l=12.9u
xc1_87   x in cap_cmim w=12.9u l=12.9u
xc1_88   x in cap_cmim w=12.9u l=12.9u
xc1_89   x in cap_cmim w=12.9u l=12.9u
xc1_90   x in cap_cmim w=12.9u l=12.9u
xc1_91   x in cap_cmim w=12.9u l=12.9u
xc1_92   x in cap_cmim w=12.9u l=12.9u
xc1_93   x in cap_cmim w=12.9u l=12.9u
xc1_94   x in cap_cmim w=12.9u l=12.9u
xc1_95   x in cap_cmim w=12.9u l=12.9u
xc1_96   x in cap_cmim w=12.9u l=12.9u
xc1_97   x in cap_cmim w=12.9u l=12.9u
xc1_98   x in cap_cmim w=12.9u l=12.9u
xc1_99   x in cap_cmim w=12.9u l=12.9u
xc1_100  x in cap_cmim w=12.9u l=12.9u
xc1_101  x in cap_cmim w=12.9u l=12.9u
xc1_102  x in cap_cmim w=12.9u l=12.9u
xc1_103  x in cap_cmim w=12.9u l=12.9u
xc1_104  x in cap_cmim w=12.9u l=12.9u
xc1_105  x in cap_cmim w=12.9u l=12.9u
xc1_106  x in cap_cmim w=12.9u l=12.9u
xc1_107  x in cap_cmim w=12.9u l=12.9u
xc1_108  x in cap_cmim w=12.9u l=12.9u
xc1_109  x in cap_cmim w=12.9u l=12.9u
xc1_110  x in cap_cmim w=12.9u l=12.9u
xc1_111  x in cap_cmim w=12.9u l=12.9u
xc1_112  x in cap_cmim w=12.9u l=12.9u
xc1_113  x in cap_cmim w=12.9u l=12.9u
xc1_114  x in cap_cmim w=12.9u l=12.9u
xc1_115  x in cap_cmim w=12.9u l=12.9u
xc1_116  x in cap_cmim w=12.9u l=12.9u
xc1_117  x in cap_cmim w=12.9u l=12.9u
xc1_118  x in cap_cmim w=12.9u l=12.9u
xc1_119  x in cap_cmim w=12.9u l=12.9u
xc1_120  x in cap_cmim w=12.9u l=12.9u
xc1_121  x in cap_cmim w=12.9u l=12.9u
xc1_122  x in cap_cmim w=12.9u l=12.9u
xc1_123  x in cap_cmim w=12.9u l=12.9u
xc1_124  x in cap_cmim w=12.9u l=12.9u
xc1_125  x in cap_cmim w=12.9u l=12.9u
xc1_126  x in cap_cmim w=12.9u l=12.9u
xc1_127  x in cap_cmim w=12.9u l=12.9u
xc1_128  x in cap_cmim w=12.9u l=12.9u
xc1_129  x in cap_cmim w=12.9u l=12.9u
xc1_130  x in cap_cmim w=12.9u l=12.9u
xc1_131  x in cap_cmim w=12.9u l=12.9u
xc1_132  x in cap_cmim w=12.9u l=12.9u
xc1_133  x in cap_cmim w=12.9u l=12.9u
xc1_134  x in cap_cmim w=12.9u l=12.9u
xc1_135  x in cap_cmim w=12.9u l=12.9u
xc1_136  x in cap_cmim w=12.9u l=12.9u
xc1_137  x in cap_cmim w=12.9u l=12.9u
xc1_138  x in cap_cmim w=12.9u l=12.9u
xc1_139  x in cap_cmim w=12.9u l=12.9u
xc1_140  x in cap_cmim w=12.9u l=12.9u
xc1_141  x in cap_cmim w=12.9u l=12.9u
xc1_142  x in cap_cmim w=12.9u l=12.9u
xc1_143  x in cap_cmim w=12.9u l=12.9u
xc1_144  x in cap_cmim w=12.9u l=12.9u
xc1_145  x in cap_cmim w=12.9u l=12.9u
xc1_146  x in cap_cmim w=12.9u l=12.9u
xc1_147  x in cap_cmim w=12.9u l=12.9u
xc1_148  x in cap_cmim w=12.9u l=12.9u
xc1_149  x in cap_cmim w=12.9u l=12.9u
xc1_150  x in cap_cmim w=12.9u l=12.9u
xc1_151  x in cap_cmim w=12.9u l=12.9u
xc1_152  x in cap_cmim w=12.9u l=12.9u
xc1_153  x in cap_cmim w=12.9u l=12.9u
xc1_154  x in cap_cmim w=12.9u l=12.9u
xc1_155  x in cap_cmim w=12.9u l=12.9u
xc1_156  x in cap_cmim w=12.9u l=12.9u
xc1_157  x in cap_cmim w=12.9u l=12.9u
xc1_158  x in cap_cmim w=12.9u l=12.9u
xc1_159  x in cap_cmim w=12.9u l=12.9u
xc1_160  x in cap_cmim w=12.9u l=12.9u
xc1_161  x in cap_cmim w=12.9u l=12.9u
xc1_162  x in cap_cmim w=12.9u l=12.9u
xc1_163  x in cap_cmim w=12.9u l=12.9u
xc1_164  x in cap_cmim w=12.9u l=12.9u
xc1_165  x in cap_cmim w=12.9u l=12.9u
xc1_166  x in cap_cmim w=12.9u l=12.9u
xc1_167  x in cap_cmim w=12.9u l=12.9u
xc1_168  x in cap_cmim w=12.9u l=12.9u
xc1_169  x in cap_cmim w=12.9u l=12.9u
xc1_170  x in cap_cmim w=12.9u l=12.9u
xc1_171  x in cap_cmim w=12.9u l=12.9u
xc1_172  x in cap_cmim w=12.9u l=12.9u
xc1_173  x in cap_cmim w=12.9u l=12.9u
xc1_174  x in cap_cmim w=12.9u l=12.9u
xc1_175  x in cap_cmim w=12.9u l=12.9u
xc1_176  x in cap_cmim w=12.9u l=12.9u
xc1_177  x in cap_cmim w=12.9u l=12.9u
xc1_178  x in cap_cmim w=12.9u l=12.9u
xc1_179  x in cap_cmim w=12.9u l=12.9u
xc1_180  x in cap_cmim w=12.9u l=12.9u
xc1_181  x in cap_cmim w=12.9u l=12.9u
xc1_182  x in cap_cmim w=12.9u l=12.9u
xc1_183  x in cap_cmim w=12.9u l=12.9u
xc1_184  x in cap_cmim w=12.9u l=12.9u
xc1_185  x in cap_cmim w=12.9u l=12.9u
xc1_186  x in cap_cmim w=12.9u l=12.9u
xc1_187  x in cap_cmim w=12.9u l=12.9u
xc1_188  x in cap_cmim w=12.9u l=12.9u
xc1_189  x in cap_cmim w=12.9u l=12.9u
xc1_190  x in cap_cmim w=12.9u l=12.9u
xc1_191  x in cap_cmim w=12.9u l=12.9u
xc1_192  x in cap_cmim w=12.9u l=12.9u
xc1_193  x in cap_cmim w=12.9u l=12.9u
xc1_194  x in cap_cmim w=12.9u l=12.9u
xc1_195  x in cap_cmim w=12.9u l=12.9u
xc1_196  x in cap_cmim w=12.9u l=12.9u
xc1_197  x in cap_cmim w=12.9u l=12.9u
xc1_198  x in cap_cmim w=12.9u l=12.9u
xc1_199  x in cap_cmim w=12.9u l=12.9u
xc1_200  x in cap_cmim w=12.9u l=12.9u
xc1_201  x in cap_cmim w=12.9u l=12.9u
xc1_202  x in cap_cmim w=12.9u l=12.9u
xc1_203  x in cap_cmim w=12.9u l=12.9u
xc1_204  x in cap_cmim w=12.9u l=12.9u
xc1_205  x in cap_cmim w=12.9u l=12.9u
xc1_206  x in cap_cmim w=12.9u l=12.9u
xc1_207  x in cap_cmim w=12.9u l=12.9u
xc1_208  x in cap_cmim w=12.9u l=12.9u
xc1_209  x in cap_cmim w=12.9u l=12.9u
xc1_210  x in cap_cmim w=12.9u l=12.9u
xc1_211  x in cap_cmim w=12.9u l=12.9u
xc1_212  x in cap_cmim w=12.9u l=12.9u
xc1_213  x in cap_cmim w=12.9u l=12.9u
xc1_214  x in cap_cmim w=12.9u l=12.9u
xc1_215  x in cap_cmim w=12.9u l=12.9u
xc1_216  x in cap_cmim w=12.9u l=12.9u
xc1_217  x in cap_cmim w=12.9u l=12.9u
xc1_218  x in cap_cmim w=12.9u l=12.9u
xc1_219  x in cap_cmim w=12.9u l=12.9u
xc1_220  x in cap_cmim w=12.9u l=12.9u
xc1_221  x in cap_cmim w=12.9u l=12.9u
xc1_222  x in cap_cmim w=12.9u l=12.9u
xc1_223  x in cap_cmim w=12.9u l=12.9u
xc1_224  x in cap_cmim w=12.9u l=12.9u
xc1_225  x in cap_cmim w=12.9u l=12.9u
xc1_226  x in cap_cmim w=12.9u l=12.9u
xc1_227  x in cap_cmim w=12.9u l=12.9u
xc1_228  x in cap_cmim w=12.9u l=12.9u
xc1_229  x in cap_cmim w=12.9u l=12.9u
xc1_230  x in cap_cmim w=12.9u l=12.9u
xc1_231  x in cap_cmim w=12.9u l=12.9u
xc1_232  x in cap_cmim w=12.9u l=12.9u
xc1_233  x in cap_cmim w=12.9u l=12.9u
xc1_234  x in cap_cmim w=12.9u l=12.9u
xc1_235  x in cap_cmim w=12.9u l=12.9u
xc1_236  x in cap_cmim w=12.9u l=12.9u
xc1_237  x in cap_cmim w=12.9u l=12.9u
xc1_238  x in cap_cmim w=12.9u l=12.9u
xc1_239  x in cap_cmim w=12.9u l=12.9u
xc1_240  x in cap_cmim w=12.9u l=12.9u
xc1_241  x in cap_cmim w=12.9u l=12.9u
xc1_242  x in cap_cmim w=12.9u l=12.9u
xc1_243  x in cap_cmim w=12.9u l=12.9u
xc1_244  x in cap_cmim w=12.9u l=12.9u
xc1_245  x in cap_cmim w=12.9u l=12.9u
xc1_246  x in cap_cmim w=12.9u l=12.9u
xc1_247  x in cap_cmim w=12.9u l=12.9u
xc1_248  x in cap_cmim w=12.9u l=12.9u
xc1_249  x in cap_cmim w=12.9u l=12.9u
xc1_250  x in cap_cmim w=12.9u l=12.9u
xc1_251  x in cap_cmim w=12.9u l=12.9u
xc1_252  x in cap_cmim w=12.9u l=12.9u
xc1_253  x in cap_cmim w=12.9u l=12.9u
xc1_254  x in cap_cmim w=12.9u l=12.9u
xc1_255  x in cap_cmim w=12.9u l=12.9u
xc1_256  x in cap_cmim w=12.9u l=12.9u
xc1_257  x in cap_cmim w=12.9u l=12.9u
xc1_258  x in cap_cmim w=12.9u l=12.9u
xc1_259  x in cap_cmim w=12.9u l=12.9u
xc1_260  x in cap_cmim w=12.9u l=12.9u
xc1_261  x in cap_cmim w=12.9u l=12.9u
xc1_262  x in cap_cmim w=12.9u l=12.9u
xc1_263  x in cap_cmim w=12.9u l=12.9u
xc1_264  x in cap_cmim w=12.9u l=12.9u
xc1_265  x in cap_cmim w=12.9u l=12.9u
xc1_266  x in cap_cmim w=12.9u l=12.9u
xc1_267  x in cap_cmim w=12.9u l=12.9u
xc1_268  x in cap_cmim w=12.9u l=12.9u
xc1_269  x in cap_cmim w=12.9u l=12.9u
xc1_270  x in cap_cmim w=12.9u l=12.9u
xc1_271  x in cap_cmim w=12.9u l=12.9u
xc1_272  x in cap_cmim w=12.9u l=12.9u
xc1_273  x in cap_cmim w=12.9u l=12.9u
xc1_274  x in cap_cmim w=12.9u l=12.9u
xc1_275  x in cap_cmim w=12.9u l=12.9u
xc1_276  x in cap_cmim w=12.9u l=12.9u
xc1_277  x in cap_cmim w=12.9u l=12.9u
xc1_278  x in cap_cmim w=12.9u l=12.9u
xc1_279  x in cap_cmim w=12.9u l=12.9u
xc1_280  x in cap_cmim w=12.9u l=12.9u
xc1_281  x in cap_cmim w=12.9u l=12.9u
xc1_282  x in cap_cmim w=12.9u l=12.9u
xc1_283  x in cap_cmim w=12.9u l=12.9u
xc1_284  x in cap_cmim w=12.9u l=12.9u
xc1_285  x in cap_cmim w=12.9u l=12.9u
xc1_286  x in cap_cmim w=12.9u l=12.9u
xc1_287  x in cap_cmim w=12.9u l=12.9u
xc1_288  x in cap_cmim w=12.9u l=12.9u
xc1_289  x in cap_cmim w=12.9u l=12.9u
xc1_290  x in cap_cmim w=12.9u l=12.9u
xc1_291  x in cap_cmim w=12.9u l=12.9u
xc1_292  x in cap_cmim w=12.9u l=12.9u
xc1_293  x in cap_cmim w=12.9u l=12.9u
xc1_294  x in cap_cmim w=12.9u l=12.9u
xc1_295  x in cap_cmim w=12.9u l=12.9u
xc1_296  x in cap_cmim w=12.9u l=12.9u
xc1_297  x in cap_cmim w=12.9u l=12.9u
xc1_298  x in cap_cmim w=12.9u l=12.9u
xc1_299  x in cap_cmim w=12.9u l=12.9u
xc1_300  x in cap_cmim w=12.9u l=12.9u
* generated c1 end

.ends pre_core
