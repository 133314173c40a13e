* The modelled mixer input: 1 kohm || 200 fF, returned to ground through an ideal 100 pF DC
* block (the mixer biases itself). Its noise is the mixer's: the noise bench leaves Rmix out.
Cblk out mix 100p
Rmix mix 0 1k
Cmix mix 0 200f
