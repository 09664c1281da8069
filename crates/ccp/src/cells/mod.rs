//! The array's leaf and slice cells, one cell a file.
pub mod cap;
pub mod mos;
pub mod pfd;
pub mod pump;
pub mod slice;
pub mod stack;
pub mod vco;
pub mod xres;
