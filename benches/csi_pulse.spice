* CsI charge pulse, written by benches/csi_pulse.py: do not edit
* the current enters node b; it starts at tstart and carries qin
.subckt csi_pulse a b qin=100f tstart=1u
isig a b pwl(0 0 {tstart+0} {qin/3e-08*0} {tstart+5e-10} {qin/3e-08*0.991419} {tstart+2.5e-09} {qin/3e-08*0.927479} {tstart+4.5e-09} {qin/3e-08*0.867663} {tstart+6.5e-09} {qin/3e-08*0.811705} {tstart+8.5e-09} {qin/3e-08*0.759356} {tstart+1.05e-08} {qin/3e-08*0.710383} {tstart+1.25e-08} {qin/3e-08*0.664568} {tstart+1.45e-08} {qin/3e-08*0.621708} {tstart+1.65e-08} {qin/3e-08*0.581612} {tstart+1.85e-08} {qin/3e-08*0.544102} {tstart+2.05e-08} {qin/3e-08*0.509011} {tstart+2.25e-08} {qin/3e-08*0.476184} {tstart+2.45e-08} {qin/3e-08*0.445473} {tstart+2.65e-08} {qin/3e-08*0.416743} {tstart+2.85e-08} {qin/3e-08*0.389866} {tstart+3.05e-08} {qin/3e-08*0.364723} {tstart+3.25e-08} {qin/3e-08*0.341201} {tstart+3.45e-08} {qin/3e-08*0.319195} {tstart+3.65e-08} {qin/3e-08*0.29861} {tstart+3.85e-08} {qin/3e-08*0.279351} {tstart+4.05e-08} {qin/3e-08*0.261335} {tstart+4.25e-08} {qin/3e-08*0.244481} {tstart+4.45e-08} {qin/3e-08*0.228714} {tstart+4.65e-08} {qin/3e-08*0.213963} {tstart+4.85e-08} {qin/3e-08*0.200164} {tstart+5.05e-08} {qin/3e-08*0.187255} {tstart+5.25e-08} {qin/3e-08*0.175178} {tstart+5.45e-08} {qin/3e-08*0.16388} {tstart+5.65e-08} {qin/3e-08*0.153311} {tstart+5.85e-08} {qin/3e-08*0.143424} {tstart+6.05e-08} {qin/3e-08*0.134174} {tstart+6.25e-08} {qin/3e-08*0.125521} {tstart+6.45e-08} {qin/3e-08*0.117425} {tstart+6.65e-08} {qin/3e-08*0.109852} {tstart+6.85e-08} {qin/3e-08*0.102768} {tstart+7.05e-08} {qin/3e-08*0.0961398} {tstart+7.25e-08} {qin/3e-08*0.0899395} {tstart+7.45e-08} {qin/3e-08*0.084139} {tstart+7.65e-08} {qin/3e-08*0.0787126} {tstart+7.85e-08} {qin/3e-08*0.0736362} {tstart+8.05e-08} {qin/3e-08*0.0688872} {tstart+8.25e-08} {qin/3e-08*0.0644445} {tstart+8.45e-08} {qin/3e-08*0.0602882} {tstart+8.65e-08} {qin/3e-08*0.0564001} {tstart+8.85e-08} {qin/3e-08*0.0527627} {tstart+9.05e-08} {qin/3e-08*0.0493598} {tstart+9.25e-08} {qin/3e-08*0.0461765} {tstart+9.45e-08} {qin/3e-08*0.0431984} {tstart+9.65e-08} {qin/3e-08*0.0404124} {tstart+9.85e-08} {qin/3e-08*0.0378061} {tstart+1.005e-07} {qin/3e-08*0.0353679} {tstart+1.025e-07} {qin/3e-08*0.0330869} {tstart+1.045e-07} {qin/3e-08*0.030953} {tstart+1.065e-07} {qin/3e-08*0.0289568} {tstart+1.085e-07} {qin/3e-08*0.0270893} {tstart+1.105e-07} {qin/3e-08*0.0253422} {tstart+1.125e-07} {qin/3e-08*0.0237078} {tstart+1.145e-07} {qin/3e-08*0.0221788} {tstart+1.165e-07} {qin/3e-08*0.0207484} {tstart+1.185e-07} {qin/3e-08*0.0194103} {tstart+1.205e-07} {qin/3e-08*0.0181585} {tstart+1.225e-07} {qin/3e-08*0.0169874} {tstart+1.245e-07} {qin/3e-08*0.0158918} {tstart+1.265e-07} {qin/3e-08*0.0148669} {tstart+1.285e-07} {qin/3e-08*0.0139081} {tstart+1.305e-07} {qin/3e-08*0.0130111} {tstart+1.325e-07} {qin/3e-08*0.012172} {tstart+1.345e-07} {qin/3e-08*0.011387} {tstart+1.365e-07} {qin/3e-08*0.0106526} {tstart+1.385e-07} {qin/3e-08*0.00996558} {tstart+1.405e-07} {qin/3e-08*0.00932287} {tstart+1.425e-07} {qin/3e-08*0.00872161} {tstart+1.445e-07} {qin/3e-08*0.00815913} {tstart+1.465e-07} {qin/3e-08*0.00763292} {tstart+1.485e-07} {qin/3e-08*0.00714065} {tstart+1.505e-07} {qin/3e-08*0.00668013} {tstart+1.525e-07} {qin/3e-08*0.00624931} {tstart+1.545e-07} {qin/3e-08*0.00584627} {tstart+1.565e-07} {qin/3e-08*0.00546923} {tstart+1.585e-07} {qin/3e-08*0.0051165} {tstart+1.605e-07} {qin/3e-08*0.00478652} {tstart+1.625e-07} {qin/3e-08*0.00447782} {tstart+1.645e-07} {qin/3e-08*0.00418903} {tstart+1.665e-07} {qin/3e-08*0.00391887} {tstart+1.685e-07} {qin/3e-08*0.00366613} {tstart+1.705e-07} {qin/3e-08*0.00342969} {tstart+1.725e-07} {qin/3e-08*0.0032085} {tstart+1.745e-07} {qin/3e-08*0.00300157} {tstart+1.765e-07} {qin/3e-08*0.00280799} {tstart+1.785e-07} {qin/3e-08*0.0026269} {tstart+1.805e-07} {qin/3e-08*0.00245748} {tstart+1.825e-07} {qin/3e-08*0.00229899} {tstart+1.845e-07} {qin/3e-08*0.00215072} {tstart+1.865e-07} {qin/3e-08*0.00201202} {tstart+1.885e-07} {qin/3e-08*0.00188225} {tstart+1.905e-07} {qin/3e-08*0.00176086} {tstart+1.925e-07} {qin/3e-08*0.0016473} {tstart+1.945e-07} {qin/3e-08*0.00154106} {tstart+1.965e-07} {qin/3e-08*0.00144167} {tstart+1.985e-07} {qin/3e-08*0.00134869} {tstart+2.005e-07} {qin/3e-08*0.00126171} {tstart+2.025e-07} {qin/3e-08*0.00118034} {tstart+2.045e-07} {qin/3e-08*0.00110422} {tstart+2.065e-07} {qin/3e-08*0.001033} {tstart+2.085e-07} {qin/3e-08*0.000966382} {tstart+2.105e-07} {qin/3e-08*0.000904057} {tstart+2.125e-07} {qin/3e-08*0.000845752} {tstart+2.145e-07} {qin/3e-08*0.000791206} {tstart+2.165e-07} {qin/3e-08*0.000740179} {tstart+2.185e-07} {qin/3e-08*0.000692443} {tstart+2.205e-07} {qin/3e-08*0.000647785} {tstart+2.225e-07} {qin/3e-08*0.000606007} {tstart+2.245e-07} {qin/3e-08*0.000566924} {tstart+2.265e-07} {qin/3e-08*0.000530362} {tstart+2.285e-07} {qin/3e-08*0.000496157} {tstart+2.305e-07} {qin/3e-08*0.000464158} {tstart+2.325e-07} {qin/3e-08*0.000434223} {tstart+2.345e-07} {qin/3e-08*0.000406219} {tstart+2.365e-07} {qin/3e-08*0.000380021} {tstart+2.385e-07} {qin/3e-08*0.000355512} {tstart+2.405e-07} {qin/3e-08*0.000332584} {tstart+2.425e-07} {qin/3e-08*0.000311135} {tstart+2.445e-07} {qin/3e-08*0.000291069} {tstart+2.465e-07} {qin/3e-08*0.000272297} {tstart+2.485e-07} {qin/3e-08*0.000254735} {tstart+2.505e-07} {qin/3e-08*0.000238307} {tstart+2.525e-07} {qin/3e-08*0.000222938} {tstart+2.545e-07} {qin/3e-08*0.00020856} {tstart+2.565e-07} {qin/3e-08*0.000195109} {tstart+2.585e-07} {qin/3e-08*0.000182526} {tstart+2.605e-07} {qin/3e-08*0.000170754} {tstart+2.625e-07} {qin/3e-08*0.000159742} {tstart+2.645e-07} {qin/3e-08*0.00014944} {tstart+2.665e-07} {qin/3e-08*0.000139802} {tstart+2.685e-07} {qin/3e-08*0.000130786} {tstart+2.705e-07} {qin/3e-08*0.000122351} {tstart+2.725e-07} {qin/3e-08*0.00011446} {tstart+2.745e-07} {qin/3e-08*0.000107078} {tstart+2.765e-07} {qin/3e-08*0.000100172} {tstart+2.785e-07} {qin/3e-08*9.37119e-05} {tstart+2.805e-07} {qin/3e-08*8.76682e-05} {tstart+2.825e-07} {qin/3e-08*8.20142e-05} {tstart+2.845e-07} {qin/3e-08*7.67248e-05} {tstart+2.865e-07} {qin/3e-08*7.17766e-05} {tstart+2.885e-07} {qin/3e-08*6.71475e-05} {tstart+2.905e-07} {qin/3e-08*6.2817e-05} {tstart+2.925e-07} {qin/3e-08*5.87657e-05} {tstart+2.945e-07} {qin/3e-08*5.49758e-05} {tstart+2.965e-07} {qin/3e-08*5.14302e-05} {tstart+2.985e-07} {qin/3e-08*4.81133e-05} {tstart+2.99e-07} {qin/3e-08*0})
.ends
