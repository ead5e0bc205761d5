// ----------------------------------------------------------------------------
// lib.rs : the cravel crate
// ----------------------------------------------------------------------------

pub mod agreement;
pub mod model;

pub mod cell;
pub mod corner;
pub mod flow;
pub mod deck;
pub mod derate;
pub mod ledger;
pub mod lef;
pub mod liberty;
pub mod mapping;
pub mod measure;
pub mod netlist;
pub mod path;
pub mod profile;
pub mod reference;
pub mod run;
pub mod screen;
pub mod sta;
pub mod sdc;
pub mod setrc;
pub mod settle;
pub mod surrogate;
pub mod tool_log;
pub mod verify;
pub mod wire;
