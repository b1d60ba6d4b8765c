* mocd_sweep: beta against code for both signs, INL/DNL (endpoint), gain, offset, sign-change node step
*@param CODES all
*@param SIGN both
*@param ENDS 1
* Bench of blocks/mocd.  Divider A is fed +I, divider B -I (I = 20 uA, the
* full scale per side); both outputs are held at VCM = 0.75 V by 0 V sources
* (the S/H input is a virtual ground at VCM); the ladder n-well sits at VCM.
* beta = (Io+ - Io-) / (Iina - Iinb).  Code-to-beta map (blocks/mocd/README.md):
*   a = code/256, sgn = 0: beta = 2a - 1,  sgn = 1: beta = 1 - 2a
* (code 40: -0.5 / +0.5; 80: 0; FF: +/-127/128; 00: -/+1).
* CODES: hex codes ("00 40 80 FF") or all (256); codes 00 40 7F 80 FF are
* always added (endpoints for the endpoint INL line, 40 for the beta rows);
* ENDS 0 leaves them out (only for blocks/mocd/bench.tcl, which times one
* code point per ngspice process; its figures are then meaningless).
* SIGN: both, s0 or s1.  Full form: every requested code at both signs (512
* op points with CODES all), one model load.
* The sweep is one .control loop: the code and sign sources are altered and
* `op` rerun; the models are loaded once per corner.
@LIB@
@DUT@
.temp @TEMP@
.option savecurrents=0
* 1 LSB of beta is 156 nA of a 20 uA full scale: the default reltol (1e-3)
* would allow 0.13 LSB of solver error per point, so tighten it.
.option reltol=1e-6 abstol=1e-14 vntol=1e-9
.param vcm=0.75 iin=20u
Vdd vdd 0 @VDD@
Vcm cm 0 {vcm}
Ia 0 ina {iin}
Ib 0 inb {-iin}
Vop outp cm 0
Von outn cm 0
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vsg sgn 0 0
Xdut ina inb outp outn b7 b6 b5 b4 b3 b2 b1 b0 sgn vdd 0 mocd
.control
set noaskquit
setseed @SEED@
* hex code names -> numbers (h_all = -1 means every code)
let h_all = -1
let h_00 = 0
let h_01 = 1
let h_02 = 2
let h_03 = 3
let h_04 = 4
let h_05 = 5
let h_06 = 6
let h_07 = 7
let h_08 = 8
let h_09 = 9
let h_0A = 10
let h_0a = 10
let h_0B = 11
let h_0b = 11
let h_0C = 12
let h_0c = 12
let h_0D = 13
let h_0d = 13
let h_0E = 14
let h_0e = 14
let h_0F = 15
let h_0f = 15
let h_10 = 16
let h_11 = 17
let h_12 = 18
let h_13 = 19
let h_14 = 20
let h_15 = 21
let h_16 = 22
let h_17 = 23
let h_18 = 24
let h_19 = 25
let h_1A = 26
let h_1a = 26
let h_1B = 27
let h_1b = 27
let h_1C = 28
let h_1c = 28
let h_1D = 29
let h_1d = 29
let h_1E = 30
let h_1e = 30
let h_1F = 31
let h_1f = 31
let h_20 = 32
let h_21 = 33
let h_22 = 34
let h_23 = 35
let h_24 = 36
let h_25 = 37
let h_26 = 38
let h_27 = 39
let h_28 = 40
let h_29 = 41
let h_2A = 42
let h_2a = 42
let h_2B = 43
let h_2b = 43
let h_2C = 44
let h_2c = 44
let h_2D = 45
let h_2d = 45
let h_2E = 46
let h_2e = 46
let h_2F = 47
let h_2f = 47
let h_30 = 48
let h_31 = 49
let h_32 = 50
let h_33 = 51
let h_34 = 52
let h_35 = 53
let h_36 = 54
let h_37 = 55
let h_38 = 56
let h_39 = 57
let h_3A = 58
let h_3a = 58
let h_3B = 59
let h_3b = 59
let h_3C = 60
let h_3c = 60
let h_3D = 61
let h_3d = 61
let h_3E = 62
let h_3e = 62
let h_3F = 63
let h_3f = 63
let h_40 = 64
let h_41 = 65
let h_42 = 66
let h_43 = 67
let h_44 = 68
let h_45 = 69
let h_46 = 70
let h_47 = 71
let h_48 = 72
let h_49 = 73
let h_4A = 74
let h_4a = 74
let h_4B = 75
let h_4b = 75
let h_4C = 76
let h_4c = 76
let h_4D = 77
let h_4d = 77
let h_4E = 78
let h_4e = 78
let h_4F = 79
let h_4f = 79
let h_50 = 80
let h_51 = 81
let h_52 = 82
let h_53 = 83
let h_54 = 84
let h_55 = 85
let h_56 = 86
let h_57 = 87
let h_58 = 88
let h_59 = 89
let h_5A = 90
let h_5a = 90
let h_5B = 91
let h_5b = 91
let h_5C = 92
let h_5c = 92
let h_5D = 93
let h_5d = 93
let h_5E = 94
let h_5e = 94
let h_5F = 95
let h_5f = 95
let h_60 = 96
let h_61 = 97
let h_62 = 98
let h_63 = 99
let h_64 = 100
let h_65 = 101
let h_66 = 102
let h_67 = 103
let h_68 = 104
let h_69 = 105
let h_6A = 106
let h_6a = 106
let h_6B = 107
let h_6b = 107
let h_6C = 108
let h_6c = 108
let h_6D = 109
let h_6d = 109
let h_6E = 110
let h_6e = 110
let h_6F = 111
let h_6f = 111
let h_70 = 112
let h_71 = 113
let h_72 = 114
let h_73 = 115
let h_74 = 116
let h_75 = 117
let h_76 = 118
let h_77 = 119
let h_78 = 120
let h_79 = 121
let h_7A = 122
let h_7a = 122
let h_7B = 123
let h_7b = 123
let h_7C = 124
let h_7c = 124
let h_7D = 125
let h_7d = 125
let h_7E = 126
let h_7e = 126
let h_7F = 127
let h_7f = 127
let h_80 = 128
let h_81 = 129
let h_82 = 130
let h_83 = 131
let h_84 = 132
let h_85 = 133
let h_86 = 134
let h_87 = 135
let h_88 = 136
let h_89 = 137
let h_8A = 138
let h_8a = 138
let h_8B = 139
let h_8b = 139
let h_8C = 140
let h_8c = 140
let h_8D = 141
let h_8d = 141
let h_8E = 142
let h_8e = 142
let h_8F = 143
let h_8f = 143
let h_90 = 144
let h_91 = 145
let h_92 = 146
let h_93 = 147
let h_94 = 148
let h_95 = 149
let h_96 = 150
let h_97 = 151
let h_98 = 152
let h_99 = 153
let h_9A = 154
let h_9a = 154
let h_9B = 155
let h_9b = 155
let h_9C = 156
let h_9c = 156
let h_9D = 157
let h_9d = 157
let h_9E = 158
let h_9e = 158
let h_9F = 159
let h_9f = 159
let h_A0 = 160
let h_a0 = 160
let h_A1 = 161
let h_a1 = 161
let h_A2 = 162
let h_a2 = 162
let h_A3 = 163
let h_a3 = 163
let h_A4 = 164
let h_a4 = 164
let h_A5 = 165
let h_a5 = 165
let h_A6 = 166
let h_a6 = 166
let h_A7 = 167
let h_a7 = 167
let h_A8 = 168
let h_a8 = 168
let h_A9 = 169
let h_a9 = 169
let h_AA = 170
let h_aa = 170
let h_AB = 171
let h_ab = 171
let h_AC = 172
let h_ac = 172
let h_AD = 173
let h_ad = 173
let h_AE = 174
let h_ae = 174
let h_AF = 175
let h_af = 175
let h_B0 = 176
let h_b0 = 176
let h_B1 = 177
let h_b1 = 177
let h_B2 = 178
let h_b2 = 178
let h_B3 = 179
let h_b3 = 179
let h_B4 = 180
let h_b4 = 180
let h_B5 = 181
let h_b5 = 181
let h_B6 = 182
let h_b6 = 182
let h_B7 = 183
let h_b7 = 183
let h_B8 = 184
let h_b8 = 184
let h_B9 = 185
let h_b9 = 185
let h_BA = 186
let h_ba = 186
let h_BB = 187
let h_bb = 187
let h_BC = 188
let h_bc = 188
let h_BD = 189
let h_bd = 189
let h_BE = 190
let h_be = 190
let h_BF = 191
let h_bf = 191
let h_C0 = 192
let h_c0 = 192
let h_C1 = 193
let h_c1 = 193
let h_C2 = 194
let h_c2 = 194
let h_C3 = 195
let h_c3 = 195
let h_C4 = 196
let h_c4 = 196
let h_C5 = 197
let h_c5 = 197
let h_C6 = 198
let h_c6 = 198
let h_C7 = 199
let h_c7 = 199
let h_C8 = 200
let h_c8 = 200
let h_C9 = 201
let h_c9 = 201
let h_CA = 202
let h_ca = 202
let h_CB = 203
let h_cb = 203
let h_CC = 204
let h_cc = 204
let h_CD = 205
let h_cd = 205
let h_CE = 206
let h_ce = 206
let h_CF = 207
let h_cf = 207
let h_D0 = 208
let h_d0 = 208
let h_D1 = 209
let h_d1 = 209
let h_D2 = 210
let h_d2 = 210
let h_D3 = 211
let h_d3 = 211
let h_D4 = 212
let h_d4 = 212
let h_D5 = 213
let h_d5 = 213
let h_D6 = 214
let h_d6 = 214
let h_D7 = 215
let h_d7 = 215
let h_D8 = 216
let h_d8 = 216
let h_D9 = 217
let h_d9 = 217
let h_DA = 218
let h_da = 218
let h_DB = 219
let h_db = 219
let h_DC = 220
let h_dc = 220
let h_DD = 221
let h_dd = 221
let h_DE = 222
let h_de = 222
let h_DF = 223
let h_df = 223
let h_E0 = 224
let h_e0 = 224
let h_E1 = 225
let h_e1 = 225
let h_E2 = 226
let h_e2 = 226
let h_E3 = 227
let h_e3 = 227
let h_E4 = 228
let h_e4 = 228
let h_E5 = 229
let h_e5 = 229
let h_E6 = 230
let h_e6 = 230
let h_E7 = 231
let h_e7 = 231
let h_E8 = 232
let h_e8 = 232
let h_E9 = 233
let h_e9 = 233
let h_EA = 234
let h_ea = 234
let h_EB = 235
let h_eb = 235
let h_EC = 236
let h_ec = 236
let h_ED = 237
let h_ed = 237
let h_EE = 238
let h_ee = 238
let h_EF = 239
let h_ef = 239
let h_F0 = 240
let h_f0 = 240
let h_F1 = 241
let h_f1 = 241
let h_F2 = 242
let h_f2 = 242
let h_F3 = 243
let h_f3 = 243
let h_F4 = 244
let h_f4 = 244
let h_F5 = 245
let h_f5 = 245
let h_F6 = 246
let h_f6 = 246
let h_F7 = 247
let h_f7 = 247
let h_F8 = 248
let h_f8 = 248
let h_F9 = 249
let h_f9 = 249
let h_FA = 250
let h_fa = 250
let h_FB = 251
let h_fb = 251
let h_FC = 252
let h_fc = 252
let h_FD = 253
let h_fd = 253
let h_FE = 254
let h_fe = 254
let h_FF = 255
let h_ff = 255
let vdd = @VDD@
let iin = 20e-6
let s_both = 2
let s_s0 = 0
let s_s1 = 1
let smode = s_@SIGN@
let v_sch = 1
let v_lay = 0
let v_pexc = 0
let v_pex = 0
let isch = v_@VIEW@
* code list: flag(c) = 1 when code c is swept
let flag = vector(256) * 0
foreach c @CODES@
  let cv = h_$c
  if cv < 0
    let flag = flag * 0 + 1
  else
    let flag[cv] = 1
  end
end
if @ENDS@ > 0
  let flag[0] = 1
  let flag[64] = 1
  let flag[127] = 1
  let flag[128] = 1
  let flag[255] = 1
end
* CI short form (@SHORT@ = 1): codes with c mod 4 = 0 or 3 only (128 of 256;
* every carry of bits 7..2 is kept, as a 1-code step).  INL/DNL are then of
* that subset: exact at those codes, blind to the bit-0/bit-1 steps between.
if @SHORT@ > 0
  let c = 0
  while c < 256
    let m4 = c - 4 * floor(c / 4)
    if m4 = 1 | m4 = 2
      let flag[c] = 0
    end
    let c = c + 1
  end
end
* the name table is no longer needed: every vector lookup scans it
unlet h_00 h_01 h_02 h_03 h_04 h_05 h_06 h_07 h_08 h_09 h_0A h_0a h_0B h_0b h_0C h_0c
unlet h_0D h_0d h_0E h_0e h_0F h_0f h_10 h_11 h_12 h_13 h_14 h_15 h_16 h_17 h_18 h_19
unlet h_1A h_1a h_1B h_1b h_1C h_1c h_1D h_1d h_1E h_1e h_1F h_1f h_20 h_21 h_22 h_23
unlet h_24 h_25 h_26 h_27 h_28 h_29 h_2A h_2a h_2B h_2b h_2C h_2c h_2D h_2d h_2E h_2e
unlet h_2F h_2f h_30 h_31 h_32 h_33 h_34 h_35 h_36 h_37 h_38 h_39 h_3A h_3a h_3B h_3b
unlet h_3C h_3c h_3D h_3d h_3E h_3e h_3F h_3f h_40 h_41 h_42 h_43 h_44 h_45 h_46 h_47
unlet h_48 h_49 h_4A h_4a h_4B h_4b h_4C h_4c h_4D h_4d h_4E h_4e h_4F h_4f h_50 h_51
unlet h_52 h_53 h_54 h_55 h_56 h_57 h_58 h_59 h_5A h_5a h_5B h_5b h_5C h_5c h_5D h_5d
unlet h_5E h_5e h_5F h_5f h_60 h_61 h_62 h_63 h_64 h_65 h_66 h_67 h_68 h_69 h_6A h_6a
unlet h_6B h_6b h_6C h_6c h_6D h_6d h_6E h_6e h_6F h_6f h_70 h_71 h_72 h_73 h_74 h_75
unlet h_76 h_77 h_78 h_79 h_7A h_7a h_7B h_7b h_7C h_7c h_7D h_7d h_7E h_7e h_7F h_7f
unlet h_80 h_81 h_82 h_83 h_84 h_85 h_86 h_87 h_88 h_89 h_8A h_8a h_8B h_8b h_8C h_8c
unlet h_8D h_8d h_8E h_8e h_8F h_8f h_90 h_91 h_92 h_93 h_94 h_95 h_96 h_97 h_98 h_99
unlet h_9A h_9a h_9B h_9b h_9C h_9c h_9D h_9d h_9E h_9e h_9F h_9f h_A0 h_a0 h_A1 h_a1
unlet h_A2 h_a2 h_A3 h_a3 h_A4 h_a4 h_A5 h_a5 h_A6 h_a6 h_A7 h_a7 h_A8 h_a8 h_A9 h_a9
unlet h_AA h_aa h_AB h_ab h_AC h_ac h_AD h_ad h_AE h_ae h_AF h_af h_B0 h_b0 h_B1 h_b1
unlet h_B2 h_b2 h_B3 h_b3 h_B4 h_b4 h_B5 h_b5 h_B6 h_b6 h_B7 h_b7 h_B8 h_b8 h_B9 h_b9
unlet h_BA h_ba h_BB h_bb h_BC h_bc h_BD h_bd h_BE h_be h_BF h_bf h_C0 h_c0 h_C1 h_c1
unlet h_C2 h_c2 h_C3 h_c3 h_C4 h_c4 h_C5 h_c5 h_C6 h_c6 h_C7 h_c7 h_C8 h_c8 h_C9 h_c9
unlet h_CA h_ca h_CB h_cb h_CC h_cc h_CD h_cd h_CE h_ce h_CF h_cf h_D0 h_d0 h_D1 h_d1
unlet h_D2 h_d2 h_D3 h_d3 h_D4 h_d4 h_D5 h_d5 h_D6 h_d6 h_D7 h_d7 h_D8 h_d8 h_D9 h_d9
unlet h_DA h_da h_DB h_db h_DC h_dc h_DD h_dd h_DE h_de h_DF h_df h_E0 h_e0 h_E1 h_e1
unlet h_E2 h_e2 h_E3 h_e3 h_E4 h_e4 h_E5 h_e5 h_E6 h_e6 h_E7 h_e7 h_E8 h_e8 h_E9 h_e9
unlet h_EA h_ea h_EB h_eb h_EC h_ec h_ED h_ed h_EE h_ee h_EF h_ef h_F0 h_f0 h_F1 h_f1
unlet h_F2 h_f2 h_F3 h_f3 h_F4 h_f4 h_F5 h_f5 h_F6 h_f6 h_F7 h_f7 h_F8 h_f8 h_F9 h_f9
unlet h_FA h_fa h_FB h_fb h_FC h_fc h_FD h_fd h_FE h_fe h_FF h_ff h_all
* results (created here, in the const plot, so they outlive each op plot)
let beta0 = vector(256) * 0
let beta1 = vector(256) * 0
let vn0 = vector(18) * 0
let dvmax = 0
let run = 0
while run < @RUNS@
  if @MC@ = 1
    mc_source
  end
  let dvmax = 0
  let c = 0
  while c < 256
    if flag[c] > 0
      * code bits onto the gate drivers
      let k = 0
      let w = 128
      let rem = c
      foreach src vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
        let bit = 0
        if rem >= w
          let bit = 1
          let rem = rem - w
        end
        let bv = bit * vdd
        alter $src dc = $&bv
        let w = w / 2
      end
      let s = 0
      while s < 2
        if smode = 2 | smode = s
          let sv = s * vdd
          alter vsg dc = $&sv
          op
          let bt = (i(vop) - i(von)) / (2 * iin)
          if s = 0
            let beta0[c] = bt
          else
            let beta1[c] = bt
          end
          * ladder node voltages: inputs always, inner nodes on the schematic view
          let vn = vector(18) * 0
          let vn[0] = v(ina)
          let vn[1] = v(inb)
          if isch > 0
            let vn[2] = v(xdut.na2)
            let vn[3] = v(xdut.na3)
            let vn[4] = v(xdut.na4)
            let vn[5] = v(xdut.na5)
            let vn[6] = v(xdut.na6)
            let vn[7] = v(xdut.na7)
            let vn[8] = v(xdut.na8)
            let vn[9] = v(xdut.nb2)
            let vn[10] = v(xdut.nb3)
            let vn[11] = v(xdut.nb4)
            let vn[12] = v(xdut.nb5)
            let vn[13] = v(xdut.nb6)
            let vn[14] = v(xdut.nb7)
            let vn[15] = v(xdut.nb8)
          end
          if smode = 2
            if s = 0
              let vn0 = vn
            else
              let dv = vecmax(abs(vn - vn0))
              if dv > dvmax
                let dvmax = dv
              end
            end
          end
          destroy all
        end
        let s = s + 1
      end
    end
    let c = c + 1
  end
  * ---- figures from the swept codes (endpoint line through 00 and FF)
  let inlmax = 0
  let dnlmax = 0
  let mono = 1
  let s = 0
  while s < 2
    if smode = 2 | smode = s
      if s = 0
        let bb = beta0
        let dir = 1
      else
        let bb = beta1
        let dir = -1
      end
      let lsb = (bb[255] - bb[0]) / 255
      let prev = -1
      let c = 0
      while c < 256
        if flag[c] > 0
          let inl = (bb[c] - bb[0]) / lsb - c
          if abs(inl) > inlmax
            let inlmax = abs(inl)
          end
          if prev >= 0
            * step over (c - prev) codes, in LSB per code
            let dnl = ((bb[c] - bb[prev]) / lsb - (c - prev)) / (c - prev)
            if abs(dnl) > dnlmax
              let dnlmax = abs(dnl)
            end
            if dir * (bb[c] - bb[prev]) <= 0
              let mono = 0
            end
          end
          let prev = c
        end
        let c = c + 1
      end
      if s = 0
        let mocd_gain_s0_pct = 100 * (lsb * 128 - 1)
        let mocd_offset_s0_lsb = bb[128] * 128
        let mocd_beta40_s0 = bb[64]
        print mocd_gain_s0_pct mocd_offset_s0_lsb mocd_beta40_s0
      else
        let mocd_gain_s1_pct = 100 * (-lsb * 128 - 1)
        let mocd_offset_s1_lsb = bb[128] * 128
        let mocd_beta40_s1 = bb[64]
        print mocd_gain_s1_pct mocd_offset_s1_lsb mocd_beta40_s1
      end
    end
    let s = s + 1
  end
  let mocd_inl_lsb = inlmax
  let mocd_dnl_lsb = dnlmax
  let mocd_monotonic = mono
  print mocd_inl_lsb mocd_dnl_lsb mocd_monotonic
  * the same figures under the Monte Carlo rows' names (spec rows mc)
  let mocd_mc_inl_lsb = inlmax
  let mocd_mc_dnl_lsb = dnlmax
  let mocd_mc_monotonic = mono
  print mocd_mc_inl_lsb mocd_mc_dnl_lsb mocd_mc_monotonic
  if smode = 2
    let mocd_sign_dv_mv = dvmax * 1000
    print mocd_sign_dv_mv
  end
  let run = run + 1
end
* beta table of the last run (plot: blocks/mocd/plot.tcl): beta.dat has
* columns code beta(sgn=0) code beta(sgn=1) code swept; beta.txt the same
* as a printed table.  Unswept codes read 0 with swept = 0.
setplot new
let code = vector(256)
let b_s0 = beta0
let b_s1 = beta1
let swept = flag
setscale code
wrdata @RUNDIR@/beta.dat b_s0 b_s1 swept
print b_s0 b_s1 swept > @RUNDIR@/beta.txt
echo KSC_DONE
.endc
.end
