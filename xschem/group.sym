v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="* @text"
template="name=group1 text=supplies"}
V {}
S {}
E {}
T {@text} 0 -10 0 0 0.3 0.3 {layer=8}
