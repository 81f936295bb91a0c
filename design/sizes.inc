* placeholder sizes until make size writes this file
.param w_m1=100u ng_m1=50 l_m1=0.13u
.param w_m2=70u ng_m2=20 l_m2=0.13u
.param w_n1=24u ng_n1=15 l_n1=0.13u
.param w_p1=40u ng_p1=10 l_p1=0.13u
.param w_mn2=3u ng_mn2=1 l_mn2=0.13u
.param w_mp2=4u ng_mp2=1 l_mp2=0.13u
.param w_mf=230u ng_mf=60 l_mf=0.13u
.param w_ms=340u ng_ms=100 l_ms=0.13u
.param w_mb=20u ng_mb=8 l_mb=1u
.param w_pb=40u ng_pb=8 l_pb=1u
