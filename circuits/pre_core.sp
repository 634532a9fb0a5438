* ---------------------------------------------------------------------------
* pre_core.sp   preamplifier core, gain 100, the drawn block
* ---------------------------------------------------------------------------
* C1 = 300 units from in to x, C2 = 3 units from pre_out to x, Cinj = 1 unit
* from inj to in. C1's and C2's bottom plates (MINUS, substrate side) face x,
* Cinj's faces inj, so their parasitics load nodes that do not disturb the
* step. The C1 and C2 lines are typed out by tools/cap_array.py.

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
xc1_1    in x cap_cmim w=12.9u l=12.9u
xc1_2    in x cap_cmim w=12.9u l=12.9u
xc1_3    in x cap_cmim w=12.9u l=12.9u
xc1_4    in x cap_cmim w=12.9u l=12.9u
xc1_5    in x cap_cmim w=12.9u l=12.9u
xc1_6    in x cap_cmim w=12.9u l=12.9u
xc1_7    in x cap_cmim w=12.9u l=12.9u
xc1_8    in x cap_cmim w=12.9u l=12.9u
xc1_9    in x cap_cmim w=12.9u l=12.9u
xc1_10   in x cap_cmim w=12.9u l=12.9u
xc1_11   in x cap_cmim w=12.9u l=12.9u
xc1_12   in x cap_cmim w=12.9u l=12.9u
xc1_13   in x cap_cmim w=12.9u l=12.9u
xc1_14   in x cap_cmim w=12.9u l=12.9u
xc1_15   in x cap_cmim w=12.9u l=12.9u
xc1_16   in x cap_cmim w=12.9u l=12.9u
xc1_17   in x cap_cmim w=12.9u l=12.9u
xc1_18   in x cap_cmim w=12.9u l=12.9u
xc1_19   in x cap_cmim w=12.9u l=12.9u
xc1_20   in x cap_cmim w=12.9u l=12.9u
xc1_21   in x cap_cmim w=12.9u l=12.9u
xc1_22   in x cap_cmim w=12.9u l=12.9u
xc1_23   in x cap_cmim w=12.9u l=12.9u
xc1_24   in x cap_cmim w=12.9u l=12.9u
xc1_25   in x cap_cmim w=12.9u l=12.9u
xc1_26   in x cap_cmim w=12.9u l=12.9u
xc1_27   in x cap_cmim w=12.9u l=12.9u
xc1_28   in x cap_cmim w=12.9u l=12.9u
xc1_29   in x cap_cmim w=12.9u l=12.9u
xc1_30   in x cap_cmim w=12.9u l=12.9u
xc1_31   in x cap_cmim w=12.9u l=12.9u
xc1_32   in x cap_cmim w=12.9u l=12.9u
xc1_33   in x cap_cmim w=12.9u l=12.9u
xc1_34   in x cap_cmim w=12.9u l=12.9u
xc1_35   in x cap_cmim w=12.9u l=12.9u
xc1_36   in x cap_cmim w=12.9u l=12.9u
xc1_37   in x cap_cmim w=12.9u l=12.9u
xc1_38   in x cap_cmim w=12.9u l=12.9u
xc1_39   in x cap_cmim w=12.9u l=12.9u
xc1_40   in x cap_cmim w=12.9u l=12.9u
xc1_41   in x cap_cmim w=12.9u l=12.9u
xc1_42   in x cap_cmim w=12.9u l=12.9u
xc1_43   in x cap_cmim w=12.9u l=12.9u
xc1_44   in x cap_cmim w=12.9u l=12.9u
xc1_45   in x cap_cmim w=12.9u l=12.9u
xc1_46   in x cap_cmim w=12.9u l=12.9u
xc1_47   in x cap_cmim w=12.9u l=12.9u
xc1_48   in x cap_cmim w=12.9u l=12.9u
xc1_49   in x cap_cmim w=12.9u l=12.9u
xc1_50   in x cap_cmim w=12.9u l=12.9u
xc1_51   in x cap_cmim w=12.9u l=12.9u
xc1_52   in x cap_cmim w=12.9u l=12.9u
xc1_53   in x cap_cmim w=12.9u l=12.9u
xc1_54   in x cap_cmim w=12.9u l=12.9u
xc1_55   in x cap_cmim w=12.9u l=12.9u
xc1_56   in x cap_cmim w=12.9u l=12.9u
xc1_57   in x cap_cmim w=12.9u l=12.9u
xc1_58   in x cap_cmim w=12.9u l=12.9u
xc1_59   in x cap_cmim w=12.9u l=12.9u
xc1_60   in x cap_cmim w=12.9u l=12.9u
xc1_61   in x cap_cmim w=12.9u l=12.9u
xc1_62   in x cap_cmim w=12.9u l=12.9u
xc1_63   in x cap_cmim w=12.9u l=12.9u
xc1_64   in x cap_cmim w=12.9u l=12.9u
xc1_65   in x cap_cmim w=12.9u l=12.9u
xc1_66   in x cap_cmim w=12.9u l=12.9u
xc1_67   in x cap_cmim w=12.9u l=12.9u
xc1_68   in x cap_cmim w=12.9u l=12.9u
xc1_69   in x cap_cmim w=12.9u l=12.9u
xc1_70   in x cap_cmim w=12.9u l=12.9u
xc1_71   in x cap_cmim w=12.9u l=12.9u
xc1_72   in x cap_cmim w=12.9u l=12.9u
xc1_73   in x cap_cmim w=12.9u l=12.9u
xc1_74   in x cap_cmim w=12.9u l=12.9u
xc1_75   in x cap_cmim w=12.9u l=12.9u
xc1_76   in x cap_cmim w=12.9u l=12.9u
xc1_77   in x cap_cmim w=12.9u l=12.9u
xc1_78   in x cap_cmim w=12.9u l=12.9u
xc1_79   in x cap_cmim w=12.9u l=12.9u
xc1_80   in x cap_cmim w=12.9u l=12.9u
xc1_81   in x cap_cmim w=12.9u l=12.9u
xc1_82   in x cap_cmim w=12.9u l=12.9u
xc1_83   in x cap_cmim w=12.9u l=12.9u
xc1_84   in x cap_cmim w=12.9u l=12.9u
xc1_85   in x cap_cmim w=12.9u l=12.9u
xc1_86   in x cap_cmim w=12.9u l=12.9u
xc1_87   in x cap_cmim w=12.9u l=12.9u
xc1_88   in x cap_cmim w=12.9u l=12.9u
xc1_89   in x cap_cmim w=12.9u l=12.9u
xc1_90   in x cap_cmim w=12.9u l=12.9u
xc1_91   in x cap_cmim w=12.9u l=12.9u
xc1_92   in x cap_cmim w=12.9u l=12.9u
xc1_93   in x cap_cmim w=12.9u l=12.9u
xc1_94   in x cap_cmim w=12.9u l=12.9u
xc1_95   in x cap_cmim w=12.9u l=12.9u
xc1_96   in x cap_cmim w=12.9u l=12.9u
xc1_97   in x cap_cmim w=12.9u l=12.9u
xc1_98   in x cap_cmim w=12.9u l=12.9u
xc1_99   in x cap_cmim w=12.9u l=12.9u
xc1_100  in x cap_cmim w=12.9u l=12.9u
xc1_101  in x cap_cmim w=12.9u l=12.9u
xc1_102  in x cap_cmim w=12.9u l=12.9u
xc1_103  in x cap_cmim w=12.9u l=12.9u
xc1_104  in x cap_cmim w=12.9u l=12.9u
xc1_105  in x cap_cmim w=12.9u l=12.9u
xc1_106  in x cap_cmim w=12.9u l=12.9u
xc1_107  in x cap_cmim w=12.9u l=12.9u
xc1_108  in x cap_cmim w=12.9u l=12.9u
xc1_109  in x cap_cmim w=12.9u l=12.9u
xc1_110  in x cap_cmim w=12.9u l=12.9u
xc1_111  in x cap_cmim w=12.9u l=12.9u
xc1_112  in x cap_cmim w=12.9u l=12.9u
xc1_113  in x cap_cmim w=12.9u l=12.9u
xc1_114  in x cap_cmim w=12.9u l=12.9u
xc1_115  in x cap_cmim w=12.9u l=12.9u
xc1_116  in x cap_cmim w=12.9u l=12.9u
xc1_117  in x cap_cmim w=12.9u l=12.9u
xc1_118  in x cap_cmim w=12.9u l=12.9u
xc1_119  in x cap_cmim w=12.9u l=12.9u
xc1_120  in x cap_cmim w=12.9u l=12.9u
xc1_121  in x cap_cmim w=12.9u l=12.9u
xc1_122  in x cap_cmim w=12.9u l=12.9u
xc1_123  in x cap_cmim w=12.9u l=12.9u
xc1_124  in x cap_cmim w=12.9u l=12.9u
xc1_125  in x cap_cmim w=12.9u l=12.9u
xc1_126  in x cap_cmim w=12.9u l=12.9u
xc1_127  in x cap_cmim w=12.9u l=12.9u
xc1_128  in x cap_cmim w=12.9u l=12.9u
xc1_129  in x cap_cmim w=12.9u l=12.9u
xc1_130  in x cap_cmim w=12.9u l=12.9u
xc1_131  in x cap_cmim w=12.9u l=12.9u
xc1_132  in x cap_cmim w=12.9u l=12.9u
xc1_133  in x cap_cmim w=12.9u l=12.9u
xc1_134  in x cap_cmim w=12.9u l=12.9u
xc1_135  in x cap_cmim w=12.9u l=12.9u
xc1_136  in x cap_cmim w=12.9u l=12.9u
xc1_137  in x cap_cmim w=12.9u l=12.9u
xc1_138  in x cap_cmim w=12.9u l=12.9u
xc1_139  in x cap_cmim w=12.9u l=12.9u
xc1_140  in x cap_cmim w=12.9u l=12.9u
xc1_141  in x cap_cmim w=12.9u l=12.9u
xc1_142  in x cap_cmim w=12.9u l=12.9u
xc1_143  in x cap_cmim w=12.9u l=12.9u
xc1_144  in x cap_cmim w=12.9u l=12.9u
xc1_145  in x cap_cmim w=12.9u l=12.9u
xc1_146  in x cap_cmim w=12.9u l=12.9u
xc1_147  in x cap_cmim w=12.9u l=12.9u
xc1_148  in x cap_cmim w=12.9u l=12.9u
xc1_149  in x cap_cmim w=12.9u l=12.9u
xc1_150  in x cap_cmim w=12.9u l=12.9u
xc1_151  in x cap_cmim w=12.9u l=12.9u
xc1_152  in x cap_cmim w=12.9u l=12.9u
xc1_153  in x cap_cmim w=12.9u l=12.9u
xc1_154  in x cap_cmim w=12.9u l=12.9u
xc1_155  in x cap_cmim w=12.9u l=12.9u
xc1_156  in x cap_cmim w=12.9u l=12.9u
xc1_157  in x cap_cmim w=12.9u l=12.9u
xc1_158  in x cap_cmim w=12.9u l=12.9u
xc1_159  in x cap_cmim w=12.9u l=12.9u
xc1_160  in x cap_cmim w=12.9u l=12.9u
xc1_161  in x cap_cmim w=12.9u l=12.9u
xc1_162  in x cap_cmim w=12.9u l=12.9u
xc1_163  in x cap_cmim w=12.9u l=12.9u
xc1_164  in x cap_cmim w=12.9u l=12.9u
xc1_165  in x cap_cmim w=12.9u l=12.9u
xc1_166  in x cap_cmim w=12.9u l=12.9u
xc1_167  in x cap_cmim w=12.9u l=12.9u
xc1_168  in x cap_cmim w=12.9u l=12.9u
xc1_169  in x cap_cmim w=12.9u l=12.9u
xc1_170  in x cap_cmim w=12.9u l=12.9u
xc1_171  in x cap_cmim w=12.9u l=12.9u
xc1_172  in x cap_cmim w=12.9u l=12.9u
xc1_173  in x cap_cmim w=12.9u l=12.9u
xc1_174  in x cap_cmim w=12.9u l=12.9u
xc1_175  in x cap_cmim w=12.9u l=12.9u
xc1_176  in x cap_cmim w=12.9u l=12.9u
xc1_177  in x cap_cmim w=12.9u l=12.9u
xc1_178  in x cap_cmim w=12.9u l=12.9u
xc1_179  in x cap_cmim w=12.9u l=12.9u
xc1_180  in x cap_cmim w=12.9u l=12.9u
xc1_181  in x cap_cmim w=12.9u l=12.9u
xc1_182  in x cap_cmim w=12.9u l=12.9u
xc1_183  in x cap_cmim w=12.9u l=12.9u
xc1_184  in x cap_cmim w=12.9u l=12.9u
xc1_185  in x cap_cmim w=12.9u l=12.9u
xc1_186  in x cap_cmim w=12.9u l=12.9u
xc1_187  in x cap_cmim w=12.9u l=12.9u
xc1_188  in x cap_cmim w=12.9u l=12.9u
xc1_189  in x cap_cmim w=12.9u l=12.9u
xc1_190  in x cap_cmim w=12.9u l=12.9u
xc1_191  in x cap_cmim w=12.9u l=12.9u
xc1_192  in x cap_cmim w=12.9u l=12.9u
xc1_193  in x cap_cmim w=12.9u l=12.9u
xc1_194  in x cap_cmim w=12.9u l=12.9u
xc1_195  in x cap_cmim w=12.9u l=12.9u
xc1_196  in x cap_cmim w=12.9u l=12.9u
xc1_197  in x cap_cmim w=12.9u l=12.9u
xc1_198  in x cap_cmim w=12.9u l=12.9u
xc1_199  in x cap_cmim w=12.9u l=12.9u
xc1_200  in x cap_cmim w=12.9u l=12.9u
xc1_201  in x cap_cmim w=12.9u l=12.9u
xc1_202  in x cap_cmim w=12.9u l=12.9u
xc1_203  in x cap_cmim w=12.9u l=12.9u
xc1_204  in x cap_cmim w=12.9u l=12.9u
xc1_205  in x cap_cmim w=12.9u l=12.9u
xc1_206  in x cap_cmim w=12.9u l=12.9u
xc1_207  in x cap_cmim w=12.9u l=12.9u
xc1_208  in x cap_cmim w=12.9u l=12.9u
xc1_209  in x cap_cmim w=12.9u l=12.9u
xc1_210  in x cap_cmim w=12.9u l=12.9u
xc1_211  in x cap_cmim w=12.9u l=12.9u
xc1_212  in x cap_cmim w=12.9u l=12.9u
xc1_213  in x cap_cmim w=12.9u l=12.9u
xc1_214  in x cap_cmim w=12.9u l=12.9u
xc1_215  in x cap_cmim w=12.9u l=12.9u
xc1_216  in x cap_cmim w=12.9u l=12.9u
xc1_217  in x cap_cmim w=12.9u l=12.9u
xc1_218  in x cap_cmim w=12.9u l=12.9u
xc1_219  in x cap_cmim w=12.9u l=12.9u
xc1_220  in x cap_cmim w=12.9u l=12.9u
xc1_221  in x cap_cmim w=12.9u l=12.9u
xc1_222  in x cap_cmim w=12.9u l=12.9u
xc1_223  in x cap_cmim w=12.9u l=12.9u
xc1_224  in x cap_cmim w=12.9u l=12.9u
xc1_225  in x cap_cmim w=12.9u l=12.9u
xc1_226  in x cap_cmim w=12.9u l=12.9u
xc1_227  in x cap_cmim w=12.9u l=12.9u
xc1_228  in x cap_cmim w=12.9u l=12.9u
xc1_229  in x cap_cmim w=12.9u l=12.9u
xc1_230  in x cap_cmim w=12.9u l=12.9u
xc1_231  in x cap_cmim w=12.9u l=12.9u
xc1_232  in x cap_cmim w=12.9u l=12.9u
xc1_233  in x cap_cmim w=12.9u l=12.9u
xc1_234  in x cap_cmim w=12.9u l=12.9u
xc1_235  in x cap_cmim w=12.9u l=12.9u
xc1_236  in x cap_cmim w=12.9u l=12.9u
xc1_237  in x cap_cmim w=12.9u l=12.9u
xc1_238  in x cap_cmim w=12.9u l=12.9u
xc1_239  in x cap_cmim w=12.9u l=12.9u
xc1_240  in x cap_cmim w=12.9u l=12.9u
xc1_241  in x cap_cmim w=12.9u l=12.9u
xc1_242  in x cap_cmim w=12.9u l=12.9u
xc1_243  in x cap_cmim w=12.9u l=12.9u
xc1_244  in x cap_cmim w=12.9u l=12.9u
xc1_245  in x cap_cmim w=12.9u l=12.9u
xc1_246  in x cap_cmim w=12.9u l=12.9u
xc1_247  in x cap_cmim w=12.9u l=12.9u
xc1_248  in x cap_cmim w=12.9u l=12.9u
xc1_249  in x cap_cmim w=12.9u l=12.9u
xc1_250  in x cap_cmim w=12.9u l=12.9u
xc1_251  in x cap_cmim w=12.9u l=12.9u
xc1_252  in x cap_cmim w=12.9u l=12.9u
xc1_253  in x cap_cmim w=12.9u l=12.9u
xc1_254  in x cap_cmim w=12.9u l=12.9u
xc1_255  in x cap_cmim w=12.9u l=12.9u
xc1_256  in x cap_cmim w=12.9u l=12.9u
xc1_257  in x cap_cmim w=12.9u l=12.9u
xc1_258  in x cap_cmim w=12.9u l=12.9u
xc1_259  in x cap_cmim w=12.9u l=12.9u
xc1_260  in x cap_cmim w=12.9u l=12.9u
xc1_261  in x cap_cmim w=12.9u l=12.9u
xc1_262  in x cap_cmim w=12.9u l=12.9u
xc1_263  in x cap_cmim w=12.9u l=12.9u
xc1_264  in x cap_cmim w=12.9u l=12.9u
xc1_265  in x cap_cmim w=12.9u l=12.9u
xc1_266  in x cap_cmim w=12.9u l=12.9u
xc1_267  in x cap_cmim w=12.9u l=12.9u
xc1_268  in x cap_cmim w=12.9u l=12.9u
xc1_269  in x cap_cmim w=12.9u l=12.9u
xc1_270  in x cap_cmim w=12.9u l=12.9u
xc1_271  in x cap_cmim w=12.9u l=12.9u
xc1_272  in x cap_cmim w=12.9u l=12.9u
xc1_273  in x cap_cmim w=12.9u l=12.9u
xc1_274  in x cap_cmim w=12.9u l=12.9u
xc1_275  in x cap_cmim w=12.9u l=12.9u
xc1_276  in x cap_cmim w=12.9u l=12.9u
xc1_277  in x cap_cmim w=12.9u l=12.9u
xc1_278  in x cap_cmim w=12.9u l=12.9u
xc1_279  in x cap_cmim w=12.9u l=12.9u
xc1_280  in x cap_cmim w=12.9u l=12.9u
xc1_281  in x cap_cmim w=12.9u l=12.9u
xc1_282  in x cap_cmim w=12.9u l=12.9u
xc1_283  in x cap_cmim w=12.9u l=12.9u
xc1_284  in x cap_cmim w=12.9u l=12.9u
xc1_285  in x cap_cmim w=12.9u l=12.9u
xc1_286  in x cap_cmim w=12.9u l=12.9u
xc1_287  in x cap_cmim w=12.9u l=12.9u
xc1_288  in x cap_cmim w=12.9u l=12.9u
xc1_289  in x cap_cmim w=12.9u l=12.9u
xc1_290  in x cap_cmim w=12.9u l=12.9u
xc1_291  in x cap_cmim w=12.9u l=12.9u
xc1_292  in x cap_cmim w=12.9u l=12.9u
xc1_293  in x cap_cmim w=12.9u l=12.9u
xc1_294  in x cap_cmim w=12.9u l=12.9u
xc1_295  in x cap_cmim w=12.9u l=12.9u
xc1_296  in x cap_cmim w=12.9u l=12.9u
xc1_297  in x cap_cmim w=12.9u l=12.9u
xc1_298  in x cap_cmim w=12.9u l=12.9u
xc1_299  in x cap_cmim w=12.9u l=12.9u
xc1_300  in x cap_cmim w=12.9u l=12.9u
* generated c1 end

.ends pre_core
